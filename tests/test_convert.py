import re
from pathlib import Path

import pytest

from limos import convert

ROOT = Path(__file__).resolve().parents[1]

# The end of a fast conversion's log (typ, 27 C, FSTRIM 7, schematic) that stopped 50 ns after DONE.
# ngspice prints the operating point's last message, left from its gmin stepping, at the first stop.
STOPPED = """\
20: condition met: stop  when v(done) > 0.7
doAnalyses: Too many iterations without convergence

run simulation interrupted
Reducing trtol to 1 for xspice 'A' devices
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

21: condition met: stop  when time > 7.67628e-06
doAnalyses: pause requested

simulation interrupted
release_s           =  2.076236e-06
done_s              =  7.626230e-06
cross_s             =  7.517513e-06
ivdda_avg           =  -2.195382e-05 from=  2.076236e-06 to=  7.626232e-06
code = 1.1000000000e+02
ovf = 0.0000000000e+00
udf = 0.0000000000e+00
cmp_at_release = 0.0000000000e+00
ivdda_ua = 2.1953820000e+01
vsense_mv = 4.8721471511e+02
"""


def test_stopped_run_is_read_whole():
    job = convert.Job(27, "fast", None, 7)
    convert.check_log(STOPPED, job.name, "run.log", temps=[27])
    result = convert.parse(STOPPED, job, "run.log")
    assert (result.code, result.ovf, result.udf, result.cmp_at_release) == (110, 0, 0, 0)
    assert result.cross_us == pytest.approx(5.441277)
    assert result.vsense_mv == pytest.approx(487.21471511)


def test_run_without_done_fails():
    # no stop: the run reaches the range's end, and the measure of DONE finds no edge
    text = "Error: measure  done_s  when(WHEN) : out of interval\n" + STOPPED.split("release_s")[0]
    with pytest.raises(convert.ConversionError, match="done_s"):
        convert.check_log(text, "fast_27C_fs7", "run.log")


@pytest.mark.parametrize("deck", ["conversion.sp", "underflow.sp"])
def test_whole_circuit_decks_stop_after_done(deck):
    control = (ROOT / "benches" / deck).read_text().split(".control", 1)[1]
    commands = [line.split()[0] for line in control.splitlines() if line.strip() and not line.startswith(("*", "+"))]
    assert re.search(r"(?m)^stop when v\(done\) > 0\.7$", control)
    assert commands.index("stop") < commands.index("run") < commands.index("resume")
    assert re.search(r"(?m)^  stop when time > \$&stop_s$", control)


def test_equal_decks_are_simulated_once(tmp_path, monkeypatch):
    # two benches asking for the same conversion share one run; other cells make another run
    header = tmp_path / "header.spi"
    header.write_text(".temp 27\n.param vdd=3.3\n.option seed=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\nr1 a 0 1k\n")
    calls = []

    def simulate(name, text, base, temps=None):
        calls.append(name)
        folder = Path(base) / name
        (folder / f"{name}.log").write_text(STOPPED)
        return folder, STOPPED

    monkeypatch.setattr(convert, "simulate", simulate)
    shared = tmp_path / "shared"
    job = convert.Job(27, "fast", None, 7)
    first = convert.run(job, header, netlist, tmp_path / "a", shared=shared)
    second = convert.run(job, header, netlist, tmp_path / "b", shared=shared)
    assert calls == [job.name]
    assert first.code == second.code == 110
    copied = (tmp_path / "b" / job.name / f"{job.name}.log").read_text().splitlines()[0]
    assert copied.startswith("* log of an identical deck run by another bench")
    netlist.write_text("* cells\nr1 a 0 2k\n")
    convert.run(job, header, netlist, tmp_path / "c", shared=shared)
    assert len(calls) == 2
    # a netlist written for another bench, the same cells under another comment, is the same run
    netlist2 = tmp_path / "other" / "cells.spice"
    netlist2.parent.mkdir()
    netlist2.write_text("* The cells of another bench\nr1 a 0 2k\n")
    convert.run(job, header, netlist2, tmp_path / "d", shared=shared)
    assert len(calls) == 2


def test_deck_at_the_corners_supply_reads_as_without_it(tmp_path):
    # a bench that names the corner's own supply writes the deck of one that does not, so they share a run
    header = tmp_path / "header.spi"
    header.write_text(".option seed=1\n.param vdd=3.3\n.param vddd=1.2\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("r1 a 0 1k\n")

    def deck(vdda):
        job = convert.Job(27, "fast", vdda, 7)
        folder = tmp_path / job.name
        folder.mkdir()
        return convert.deck_text(job, header, netlist, folder).split("\n", 1)[1]

    assert deck(3.3) == deck(None)
    other = deck(3.6)
    assert ".param vdd=3.6" in other and ".param vdd=3.3" not in other
