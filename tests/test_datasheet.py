import csv
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from limos import bench, measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ("typ", "slow", "ss_bcs")
FSTRIM = {"typ": 6, "slow": 1, "ss_bcs": 11}
INL_OFF_LSB = 0.25
INL_ON_LSB = 0.1
OUTPUTS = ("sensor_code.png", "error_after_trim.png", "ramp_inl.png", "conversion.png",
           "characteristics.md", "characteristics.csv")

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


# SYNTHETIC RUN

def write_wrdata(path, scale, *columns):
    with open(path, "w") as out:
        for index, value in enumerate(scale):
            out.write(" ".join(f"{scale[index]: .10e} {column[index]: .10e}" for column in columns) + " \n")


def bowed_ramp(start_v, slope, low, high, peak_lsb):
    """A ramp with a parabola between the levels low and high, zero at both; the peak INL is peak_lsb."""
    time = np.linspace(0, 40e-6, 8001)
    t_low, t_high = (low - start_v) / slope, (high - start_v) / slope
    half = (t_high - t_low) / 2
    # a parabola c ((t - m)^2 - h^2) leaves 2/3 c h^2 at the ends of its best-fit line
    curvature = 1.5 * peak_lsb * slope * measure.CLOCK_S / half**2
    inside = (time >= t_low) & (time <= t_high)
    bow = np.where(inside, curvature * ((time - t_low - half) ** 2 - half**2), 0.0)
    return time, start_v + slope * time + bow


def make_run(folder):
    spec_folder = folder / "limos" / "spec"
    for index, corner in enumerate(CORNERS):
        temp = np.arange(-20, 125, 5.0)
        sensor = spec_folder / "sensor" / corner
        sensor.mkdir(parents=True)
        write_wrdata(sensor / "sensor.txt", temp, 0.3 + 0.004 * (temp + 20), np.full_like(temp, 0.125), np.full_like(temp, 4e-7),
                      np.full_like(temp, 8e-8))

        sweep = spec_folder / "sweep_fast" / corner
        sweep.mkdir(parents=True)
        lines = [f"fstrim = {FSTRIM[corner]}", "ptap = 0"]
        for point in bench.SWEEP_C:
            lines.append(f"code_at_{bench.label(point)} = {60 + index + point}")
            lines.append(f"err_at_{bench.label(point)}_c = {0.1 * index:.4f}")
        lines.append("err_abs_c = 0.5")
        (sweep / "command.log").write_text("\n".join(lines) + "\n")

        model = spec_folder / "model" / corner
        model.mkdir(parents=True)
        rows = [f"{point} {200 + 4 * point} {0.01 * point:.4f} {60 + point} -0.1000" for point in range(-20, 121)]
        (model / "model_sweep.txt").write_text("# temp_c fine_code fine_error_c fast_code fast_error_c\n" + "\n".join(rows) + "\n")

        ramp = spec_folder / "ramp" / corner
        ramp.mkdir(parents=True)
        # all units off: the ramp passes the window's top, so the window ends there
        time, volts = bowed_ramp(0.0375, 28125.0, *bench.RAMP_WINDOW_V, INL_OFF_LSB)
        write_wrdata(ramp / "ramp_fine.txt", time, volts, np.full_like(time, 0.5))
        # all units on: the ramp ends at 0.8 V, so the window ends at 0.95 of that
        time, volts = bowed_ramp(0.05, 18750.0, bench.RAMP_WINDOW_V[0], 0.76, INL_ON_LSB)
        write_wrdata(ramp / "ramp_fine_on.txt", time, volts, np.full_like(time, 0.5))
        # as the ramp bench prints them from the same files
        printed = {}
        for trims, top, name in (("off", bench.RAMP_WINDOW_V[1], "ramp_fine.txt"), ("on", 0.76, "ramp_fine_on.txt")):
            scale, waves = measure.read_wrdata(ramp / name, ["vramp", "vsense"])
            printed[trims] = measure.ramp_inl_lsb(scale, waves["vramp"], bench.RAMP_WINDOW_V[0], top)
        (ramp / "post.log").write_text(f"inl_lsb_trims_off = {printed['off']:.4f}\ninl_lsb_trims_on = {printed['on']:.4f}\n"
                                       f"inl_lsb = {max(printed.values()):.4f}\n")

    current = spec_folder / "current" / "typ"
    current.mkdir(parents=True)
    time = np.linspace(0, 15e-6, 301)
    high = np.where(time > 5e-6, 1.2, 0.0)
    write_wrdata(current / "conversion.txt", time, 0.125 + 7e4 * time, np.full_like(time, 0.49), high, 1.2 - high, high)

    (spec_folder / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "error_fast_trimmed,typ,0.75,C,schematic\n"
        "error_fast_trimmed,slow,3.5,C,schematic\n"
        "error_fast_trimmed,ss_bcs,1.25,C,schematic\n"
        "error_fine_model,typ,0.6,C,schematic\n"
        "ramp_inl,typ,0.25,LSB,schematic\n"
        "slope_ratio,typ sample 1,3.99,,schematic\n"
        "slope_ratio,typ sample 2,4.02,,schematic\n"
        "slope_ratio,typ_sample_3,3.97,,schematic\n"
        "logic_bench,typ,0.0,,schematic\n"
        "underflow_flag,typ temp=-20,1.0,,schematic\n"
        "underflow_flag,slow_temp_-20,1.0,,schematic\n")
    core = folder / "limos_core" / "spec"
    core.mkdir(parents=True)
    (core / "values.csv").write_text("row,where,value,unit,netlist\nslope_ratio_core,typ,3.9976,,layout\n")
    return folder


def arguments(folder, out):
    return ["--run", str(folder / "limos"), "--core-run", str(folder / "limos_core"),
            "--config", str(CASES / "limos.toml"), "--core-config", str(CASES / "limos_core.toml"),
            "--out", str(out), "--run-name", "test run of commit 0000000"]


@pytest.fixture
def run(tmp_path):
    return make_run(tmp_path)


def read_table(path):
    with open(path) as handle:
        return {(line["row"], line["corner"]): line for line in csv.DictReader(handle)}


# KNOWN RUN

def test_known_run_gives_known_table(run, tmp_path):
    out = tmp_path / "docs"
    assert datasheet.main(arguments(run, out)) == 0
    table = read_table(out / "characteristics.csv")
    assert table["error_fast_trimmed", "slow"]["least"] == "3.5"
    assert table["error_fast_trimmed", "ss_bcs"]["source"] == "transistors, core and comparator extracted"
    assert table["error_fine_model", "typ"]["source"] == "model"
    ratio = table["slope_ratio", "typ"]
    assert (ratio["least"], ratio["greatest"], ratio["values"]) == ("3.97", "4.02", "3")
    assert table["slope_ratio", "slow"]["values"] == "0"
    assert table["underflow_flag", "slow"]["conditions"] == "temp=-20"
    assert table["logic_bench", "typ"]["source"] == "RTL in Icarus"
    assert table["flow_setup_slack", "typ"]["source"] == "routed logic"
    assert ("logic_bench", "slow") not in table
    assert table["slope_ratio_core", "typ"]["source"] == "extracted core"
    assert table["error_fine_model_stretch", "typ"]["stretch"] == "yes"


def test_markdown_names_its_run_and_marks_misses(run, tmp_path):
    out = tmp_path / "docs"
    assert datasheet.main(arguments(run, out)) == 0
    text = (out / "characteristics.md").read_text()
    first = text.splitlines()[0]
    assert "scripts/datasheet.py" in first and "do not edit by hand" in first and "limos_core" in first
    assert "test run of commit 0000000" in text
    row = next(line for line in text.splitlines() if line.startswith("| error_fast_trimmed |"))
    assert row.split(" | ")[5:8] == ["0.75", "**3.5**", "1.25"]
    row = next(line for line in text.splitlines() if line.startswith("| slope_ratio |"))
    assert row.split(" | ")[5:8] == ["3.97..4.02", "-", "-"]
    row = next(line for line in text.splitlines() if line.startswith("| logic_bench |"))
    assert row.split(" | ")[5:8] == ["0", "", ""]


def test_figures_are_small_pngs(run, tmp_path):
    out = tmp_path / "docs"
    assert datasheet.main(arguments(run, out)) == 0
    for name in OUTPUTS[:4]:
        data = (out / name).read_bytes()
        assert data.startswith(b"\x89PNG") and len(data) < 120_000
    assert sorted(path.name for path in out.iterdir()) == sorted(OUTPUTS)


def test_inl_peak_is_the_parabolas(run):
    folder = run / "limos" / "spec" / "ramp" / "typ"
    for name, peak, high in (("ramp_fine.txt", INL_OFF_LSB, bench.RAMP_WINDOW_V[1]), ("ramp_fine_on.txt", INL_ON_LSB, 0.76)):
        vramp, deviation, found = datasheet.ramp_deviation(folder / name)
        assert found == pytest.approx(peak, rel=0.01)
        assert np.max(np.abs(deviation)) == pytest.approx(found, rel=1e-9)
        assert vramp.min() >= bench.RAMP_WINDOW_V[0] and vramp.max() <= high


# BAD INPUT

def failing(run, tmp_path, capsys, fragment):
    out = tmp_path / "docs"
    out.mkdir()
    kept = out / "characteristics.csv"
    kept.write_text("earlier table\n")
    assert datasheet.main(arguments(run, out)) == 2
    message = capsys.readouterr().err.strip()
    assert "\n" not in message and fragment in message
    assert kept.read_text() == "earlier table\n"
    assert [path.name for path in out.iterdir()] == ["characteristics.csv"]
    return message


def test_missing_conversion_fails(run, tmp_path, capsys):
    (run / "limos" / "spec" / "current" / "typ" / "conversion.txt").unlink()
    failing(run, tmp_path, capsys, "conversion.txt")


def test_missing_corner_folder_fails(run, tmp_path, capsys):
    for path in (run / "limos" / "spec" / "model" / "ss_bcs").iterdir():
        path.unlink()
    (run / "limos" / "spec" / "model" / "ss_bcs").rmdir()
    failing(run, tmp_path, capsys, "model/ss_bcs/model_sweep.txt")


def test_missing_run_folder_fails(tmp_path, capsys):
    failing(tmp_path / "nowhere", tmp_path, capsys, "nowhere")


def test_garbled_command_log_fails(run, tmp_path, capsys):
    log = run / "limos" / "spec" / "sweep_fast" / "slow" / "command.log"
    log.write_text(log.read_text().replace("code_at_45 = 106", "code_at_45 = 1O6"))
    failing(run, tmp_path, capsys, "command.log:")


def test_missing_figure_fails(run, tmp_path, capsys):
    log = run / "limos" / "spec" / "sweep_fast" / "typ" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("fstrim")))
    assert "fstrim" in failing(run, tmp_path, capsys, "sweep_fast/typ/command.log")


def test_garbled_values_fail(run, tmp_path, capsys):
    values = run / "limos" / "spec" / "values.csv"
    values.write_text(values.read_text() + "ramp_inl,nominal,0.1,LSB,schematic\n")
    failing(run, tmp_path, capsys, "values.csv:13")


def test_model_sweep_of_a_wrong_range_fails(run, tmp_path, capsys):
    sweep = run / "limos" / "spec" / "model" / "slow" / "model_sweep.txt"
    sweep.write_text("\n".join(sweep.read_text().splitlines()[:-1]) + "\n")
    failing(run, tmp_path, capsys, "-20 to 120 C")


def test_inl_that_disagrees_with_the_bench_fails(run, tmp_path, capsys):
    (run / "limos" / "spec" / "ramp" / "slow" / "post.log").write_text("inl_lsb_trims_off = 0.3000\n")
    failing(run, tmp_path, capsys, "ramp/slow/post.log")


def test_failed_write_keeps_every_earlier_file(run, tmp_path, monkeypatch, capsys):
    out = tmp_path / "docs"
    out.mkdir()
    (out / "sensor_code.png").write_bytes(b"earlier figure")

    def broken(text):
        def write(path):
            raise OSError(28, "No space left on device", str(path))
        return write

    monkeypatch.setattr(datasheet, "save_text", broken)
    assert datasheet.main(arguments(run, out)) == 2
    assert "No space left" in capsys.readouterr().err
    assert [path.name for path in out.iterdir()] == ["sensor_code.png"]
    assert (out / "sensor_code.png").read_bytes() == b"earlier figure"


# THE PROJECT'S CONFIGURATIONS

def test_project_configurations_read():
    whole = datasheet.load_config(ROOT / "signoff" / "limos.toml")
    core = datasheet.load_config(ROOT / "signoff" / "limos_core.toml", core=True)
    assert list(whole.corners)[:5] == ["typ", "slow", "fast", "ff_wcs", "ss_bcs"]
    assert datasheet.row_named(whole, "error_fast_trimmed").high == 3.0
    assert datasheet.row_named(whole, "error_fine_model").source == "model"
    assert {row.source for row in core.rows} == {"extracted core"}


@pytest.mark.parametrize(
    "where, expected",
    [
        ("ss_bcs", ("ss_bcs", ())),
        ("typ sample 3", ("typ", ("sample 3",))),
        ("typ_temp_-20", ("typ", ("temp=-20",))),
        ("ss_bcs, sigma of 10 samples", ("ss_bcs", ("sigma of 10 samples",))),
        ("slow, mean of 4 samples", ("slow", ("mean of 4 samples",))),
    ],
)
def test_where_of_a_value(where, expected):
    assert datasheet.split_where(where, ("typ", "slow", "ss_bcs"), "values.csv:2") == expected


@pytest.mark.parametrize("where", ["ss_bcs, median of 10 samples", "ss_bcs, sigma of ten samples", "ff, sigma of 10 samples"])
def test_garbled_where_fails(where):
    with pytest.raises(datasheet.DatasheetError, match="values.csv:2"):
        datasheet.split_where(where, ("typ", "slow", "ss_bcs"), "values.csv:2")
