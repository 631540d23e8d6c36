"""The make targets sim, sweep and trim: whole-circuit runs through `signoff sim`."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from . import trim

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/limos.toml"
CORNERS = ("typ", "slow", "fast")
TEMP_RANGE_C = (-20.0, 120.0)
RANGE_PARAM = {"fine": 0, "fast": 1}
TRIM_FOLDER = ROOT / "build" / "trim"


class CliError(Exception):
    pass


def temperature(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"TEMP must be a number in C, not {text!r}") from None
    if not TEMP_RANGE_C[0] <= value <= TEMP_RANGE_C[1]:
        raise argparse.ArgumentTypeError(f"TEMP {value:g} C is outside the specified {TEMP_RANGE_C[0]:g} to {TEMP_RANGE_C[1]:g} C")
    return value


def signoff_sim(bench, corner, **params):
    """One bench at one corner; returns its printed figures."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner] + [f"--at={name}={value:g}" for name, value in params.items()]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}")]
    if done.returncode != 0 or len(lines) != 1 or ":" not in lines[0]:
        raise CliError(f"'{' '.join(command)}' failed:\n{text.strip()}")
    figures = {}
    # a figure that varied within the run prints as a range (0..1.2): only single values are kept
    for name, value in re.findall(r"(\w+)=([^,\s]+)", lines[0].split(":", 1)[1]):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    if not figures:
        raise CliError(f"'{' '.join(command)}' printed no figures:\n{text.strip()}")
    return figures


def convert(corner, temp, range_name):
    figures = signoff_sim("conversion", corner, temp=temp, range=RANGE_PARAM[range_name])
    if "code" not in figures:
        raise CliError(f"the conversion at {corner}, {temp:g} C printed no code: {figures}")
    return figures


def command_sim(options):
    figures = convert(options.corner, options.temp, options.range_name)
    flags = "".join(f" {name.upper()}" for name in ("ovf", "udf") if figures.get(name))
    print(f"corner {options.corner}, {options.temp:g} C, {options.range_name} range: CODE = {int(figures['code'])}{flags}")


def command_sweep(options):
    print(f"Error after trim at 25 and 100 C, {options.range_name} range, whole circuit on transistors (C)")
    temps = None
    for corner in CORNERS:
        figures = signoff_sim("sweep_fast", corner, range=RANGE_PARAM[options.range_name])
        errors = {name: value for name, value in figures.items() if re.fullmatch(r"err_at_\w+_c", name)}
        if temps is None:
            temps = [name[len("err_at_"):-len("_c")].replace("minus", "-") for name in errors]
            print(f"{'corner':8}" + "".join(f"{temp + ' C':>9}" for temp in temps) + f"{'worst':>9}")
        print(f"{corner:8}" + "".join(f"{value:9.2f}" for value in errors.values()) + f"{figures['err_abs_c']:9.2f}")


def command_trim(options):
    points = []
    for temp in (options.t1, options.t2):
        figures = convert(options.corner, temp, options.range_name)
        if figures.get("ovf") or figures.get("udf"):
            raise CliError(f"the conversion at {temp:g} C has no crossing (ovf {figures.get('ovf')}, udf {figures.get('udf')})")
        points.append((temp, int(figures["code"])))
    TRIM_FOLDER.mkdir(parents=True, exist_ok=True)
    codes = TRIM_FOLDER / f"codes_{options.corner}.txt"
    kept = [line for line in codes.read_text().splitlines() if not line.startswith(options.range_name + " ")] if codes.exists() else []
    codes.write_text("\n".join(kept + [f"{options.range_name} {temp:g} {code}" for temp, code in points]) + "\n")
    words_path = TRIM_FOLDER / f"words_{options.corner}.txt"
    words = trim.trim(codes, options.range_name, options.t1, options.t2, words_path)
    print(f"{options.range_name} range at {options.corner}: codes {points[0][1]} at {options.t1:g} C, {points[1][1]} at {options.t2:g} C")
    print(f"GAIN = {words.gain}")
    print(f"OFFSET = {words.offset}")
    print(f"words written to {words_path.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m limos.cli")
    commands = parser.add_subparsers(dest="command", required=True)
    sim = commands.add_parser("sim", help="one whole conversion; prints the raw code")
    sweep = commands.add_parser("sweep", help="eight temperatures at every corner; prints the error after trim")
    trimming = commands.add_parser("trim", help="two conversions; writes GAIN and OFFSET for the range")
    for command in (sim, sweep, trimming):
        command.add_argument("--range", dest="range_name", required=True, choices=tuple(RANGE_PARAM))
    for command in (sim, trimming):
        command.add_argument("--corner", required=True, choices=CORNERS)
    sim.add_argument("--temp", required=True, type=temperature)
    trimming.add_argument("--t1", required=True, type=temperature)
    trimming.add_argument("--t2", required=True, type=temperature)
    options = parser.parse_args(argv)
    try:
        {"sim": command_sim, "sweep": command_sweep, "trim": command_trim}[options.command](options)
    except (CliError, trim.TrimError) as error:
        print(f"{parser.prog} {options.command}: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
