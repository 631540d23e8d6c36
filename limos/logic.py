"""Command bench `logic`: the logic's self-checking bench around the real-number model and its reset test,
in Icarus. A run that can't give a figure is an error, never a zero."""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_params_typ.txt"
RTL = [ROOT / "rtl" / "limos_logic.sv", ROOT / "rtl" / "limos_ctrl.sv", ROOT / "rtl" / "limos_readout.sv"]

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")
FAILURE = re.compile(r"^(FATAL|ERROR|Error|error)\b|\bsorry:", re.M)
SHOWN_UNKNOWNS = 20  # the reset test prints the first unknowns only


class LogicError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Testbench:
    top: str
    sources: tuple
    figures: tuple  # each must be printed exactly once


MODEL_BENCH = Testbench(
    "limos_logic_tb",
    (ROOT / "model" / "limos_logic_tb.sv", ROOT / "model" / "limos_analog_model.sv", *RTL),
    ("conversions", "fstrim", "err_fine_abs_c", "err_fast_abs_c", "checks", "failures"),
)
RESET_TEST = Testbench(
    "limos_logic_reset_tb",
    (ROOT / "rtl" / "tb" / "limos_logic_reset_tb.sv", *RTL),
    ("reset_samples", "reset_stalls", "reset_temp_ends", "reset_unknowns"),
)


def output_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise LogicError(f"cannot make the run folder {folder}: {error.strerror}") from None
    return folder


def first_line(text, pattern=r"error|sorry|syntax|FATAL"):
    for line in text.splitlines():
        if re.search(pattern, line, re.I):
            return line.strip()
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def compile_bench(bench, folder):
    missing = [str(path) for path in bench.sources if not path.is_file()]
    if missing:
        raise LogicError(f"source {missing[0]} of {bench.top} not found")
    vvp = folder / f"{bench.top}.vvp"
    log = folder / f"{bench.top}_compile.log"
    done = subprocess.run(["iverilog", "-g2012", "-s", bench.top, "-o", str(vvp), *map(str, bench.sources)],
                          capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not vvp.is_file():
        raise LogicError(f"iverilog failed on {bench.top} ({log}): {first_line(done.stdout + done.stderr)}")
    return vvp


def run_bench(bench, vvp, folder, plusargs=()):
    log = folder / f"{bench.top}.log"
    done = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True, cwd=folder)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or FAILURE.search(text):
        raise LogicError(f"vvp failed on {bench.top} ({log}): {first_line(text)}")
    return done.stdout


def figures_of(text, names, source):
    """The `name = number` figures of a testbench's output; each wanted name exactly once."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        head = line.split(" = ", 1)[0]
        if head not in names and not FIGURE.match(line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise LogicError(f"{source}: unparsed figure line: {line}")
        name, value = match[1], match[2]
        if name in found:
            raise LogicError(f"{source}: figure {name} printed twice")
        found[name] = float(value) if "." in value else int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"{source}: no {', '.join(missing)} line")
    return found


def check_model_bench(figures, text, source):
    if figures["checks"] <= 0:
        raise LogicError(f"{source}: checks = {figures['checks']}: the bench checked nothing")
    if figures["conversions"] <= 0:
        raise LogicError(f"{source}: conversions = {figures['conversions']}: the bench converted nothing")
    printed = len(re.findall(r"^FAIL\b", text, re.M))
    if printed != figures["failures"]:
        raise LogicError(f"{source}: failures = {figures['failures']} but {printed} FAIL lines")
    if figures["failures"] > figures["checks"]:
        raise LogicError(f"{source}: more failures ({figures['failures']}) than checks ({figures['checks']})")


def check_reset_test(figures, text, source):
    if figures["reset_samples"] <= 0:
        raise LogicError(f"{source}: reset_samples = {figures['reset_samples']}: the reset test sampled nothing")
    printed = len(re.findall(r"^UNKNOWN\b", text, re.M))
    if printed != min(figures["reset_unknowns"], SHOWN_UNKNOWNS):
        raise LogicError(f"{source}: reset_unknowns = {figures['reset_unknowns']} but {printed} UNKNOWN lines")
    stalls = len(re.findall(r"^STALL\b", text, re.M))
    if stalls != figures["reset_stalls"]:
        raise LogicError(f"{source}: reset_stalls = {figures['reset_stalls']} but {stalls} STALL lines")


def figure_lines(figures):
    return [f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}"
            for name, value in figures.items()]


def run(params):
    params = Path(params).resolve()
    if not params.is_file():
        raise LogicError(f"model parameter file {params} not found")
    folder = output_folder()
    model_vvp = compile_bench(MODEL_BENCH, folder)
    reset_vvp = compile_bench(RESET_TEST, folder)

    text = run_bench(MODEL_BENCH, model_vvp, folder, [f"+params={params}"])
    source = folder / f"{MODEL_BENCH.top}.log"
    model = figures_of(text, MODEL_BENCH.figures, source)
    check_model_bench(model, text, source)

    text = run_bench(RESET_TEST, reset_vvp, folder)
    source = folder / f"{RESET_TEST.top}.log"
    reset = figures_of(text, RESET_TEST.figures, source)
    check_reset_test(reset, text, source)
    return {**model, **reset}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m limos.logic",
                                     description="LIMOS logic bench around the real-number model, and the reset test.")
    parser.add_argument("--params", default=str(PARAMS), help="model parameter file (default: the typical corner's)")
    arguments = parser.parse_args(argv)
    try:
        figures = run(arguments.params)
    except LogicError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(figure_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
