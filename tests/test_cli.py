from pathlib import Path

import pytest

from limos import cli

CASES = Path("tests/cases")


def test_whole_summary_line_is_read_from_the_line():
    line = "conversion typ range=1.0 temp=27.0: bit_volts=0..1.2, code=137, ovf=0"
    assert cli.printed_figures(line, CASES / "absent") == {"bit_volts": "0..1.2", "code": "137", "ovf": "0"}


def test_cut_summary_line_is_read_from_the_command_log():
    line = "sweep_fast typ range=1.0: code_at_minus20=93, err_at_85_c=-0.2188 and 8 more"
    figures = cli.printed_figures(line, CASES / "cli_cut_line")
    assert figures["err_at_120_c"] == "0.6523" and figures["err_abs_c"] == "0.6523"


def test_cut_summary_line_without_its_log_fails():
    with pytest.raises(cli.CliError, match="0 command logs"):
        cli.printed_figures("sweep_fast typ range=1.0: code_at_minus20=93 and 8 more", CASES / "absent")


def test_out_of_range_settings_are_refused_before_any_run(capsys):
    for option, value in (("--fstrim", "16"), ("--ptap", "4"), ("--ptap", "one")):
        with pytest.raises(SystemExit) as stop:
            cli.main(["sim", "--corner", "typ", "--temp", "27", "--range", "fast", option, value])
        assert stop.value.code == 2
        name = option[2:].upper()
        assert f"{name} must be an integer from 0 to {15 if name == 'FSTRIM' else 3}, not '{value}'" in capsys.readouterr().err
