"""The make targets sim, sweep, trim and model: runs through `signoff sim`."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from . import bench, model, trim

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/limos.toml"
CORNERS = ("typ", "slow", "fast", "ff_wcs", "ss_bcs")
TEMP_RANGE_C = (-20.0, 120.0)
RANGE_PARAM = {"fine": 0, "fast": 1}
TRIM_FOLDER = ROOT / "build" / "trim"
SIM_FOLDER = ROOT / "build" / "cli"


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


def printed_figures(line, folder):
    """The figures of a bench's summary line. Where signoff cuts the line short ("and 8 more"), the
    figures are read whole from the log of the bench's one command run in the folder."""
    if not re.search(r" and \d+ more$", line):
        return dict(re.findall(r"(\w+)=([^,\s]+)", line.split(":", 1)[1]))
    logs = sorted(folder.glob("spec/*/*/command.log"))
    if len(logs) != 1:
        raise CliError(f"the summary line is cut short and {len(logs)} command logs are in {folder}, not one: {line}")
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", logs[0].read_text()))


def signoff_sim(bench_name, corner, names, **params):
    """One bench at one corner, in a folder of its own; returns the named figures, each of which must be
    a single number."""
    folder = SIM_FOLDER / f"{bench_name}_{corner}"
    command = (["signoff", "sim", CONFIG, bench_name, "--corner", corner, "--out", str(folder.relative_to(ROOT))]
               + [f"--at={name}={value:g}" for name, value in params.items()])
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    lines = [line for line in text.splitlines() if line.startswith(f"{bench_name} {corner}")]
    if done.returncode != 0 or len(lines) != 1 or ":" not in lines[0]:
        raise CliError(f"'{' '.join(command)}' failed:\n{text.strip()}")
    printed = printed_figures(lines[0], folder)
    figures = {}
    for name in names:
        if name not in printed:
            raise CliError(f"'{' '.join(command)}' printed no {name}:\n{text.strip()}")
        try:
            figures[name] = float(printed[name])
        except ValueError:
            # a figure that varied within the run prints as a range (0..1.2)
            raise CliError(f"'{' '.join(command)}' printed {name}={printed[name]}, not a single number") from None
    return figures


def convert(corner, temp, range_name, fstrim, ptap=0):
    return signoff_sim("conversion", corner, ("code", "ovf", "udf"), temp=temp, range=RANGE_PARAM[range_name], fstrim=fstrim,
                       ptap=ptap)


def fstrim_setting(text):
    try:
        return trim.check_fstrim(int(text))
    except (ValueError, trim.TrimError):
        raise argparse.ArgumentTypeError(f"FSTRIM must be an integer from 0 to 15, not {text!r}") from None


def ptap_setting(text):
    try:
        return trim.check_ptap(int(text))
    except (ValueError, trim.TrimError):
        raise argparse.ArgumentTypeError(f"PTAP must be an integer from 0 to 3, not {text!r}") from None


def command_sim(options):
    figures = convert(options.corner, options.temp, options.range_name, options.fstrim, options.ptap)
    flags = "".join(f" {name.upper()}" for name in ("ovf", "udf") if figures[name])
    print(f"corner {options.corner}, {options.temp:g} C, {options.range_name} range, FSTRIM {options.fstrim},"
          f" PTAP {options.ptap}: CODE = {int(figures['code'])}{flags}")


def command_sweep(options):
    print(f"Error after trim at {bench.TRIM_C[0]} and {bench.TRIM_C[1]} C, {options.range_name} range, whole circuit on transistors (C)")
    columns = [f"err_at_{bench.label(temp)}_c" for temp in bench.SWEEP_C]
    print(f"{'corner':8}{'FSTRIM':>7}{'PTAP':>5}" + "".join(f"{temp:>7g} C" for temp in bench.SWEEP_C) + f"{'worst':>9}")
    for corner in CORNERS:
        figures = signoff_sim("sweep_fast", corner, ["fstrim", "ptap", *columns, "err_abs_c"], range=RANGE_PARAM[options.range_name])
        print(f"{corner:8}{int(figures['fstrim']):7d}{int(figures['ptap']):5d}" + "".join(f"{figures[name]:9.2f}" for name in columns)
              + f"{figures['err_abs_c']:9.2f}")


def trim_point(corner, temp, range_name, fstrim, ptap=0):
    figures = convert(corner, temp, range_name, fstrim, ptap)
    if figures["ovf"] or figures["udf"]:
        flag = "OVF" if figures["ovf"] else "UDF"
        raise CliError(f"the {range_name} conversion at {temp:g} C with FSTRIM {fstrim} and PTAP {ptap} reads {flag}:"
                       " it cannot be a trim point")
    return int(figures["code"])


def command_trim(options):
    """FSTRIM and PTAP from fast conversions at the smallest capacitor (both temperatures at the lowest
    pedestal, and again at the top tap where a tap could help), then GAIN and OFFSET of the range from two
    conversions at the chosen setting."""
    top = trim.PTAP_SETTINGS.stop - 1

    def fast_codes(temps, ptap):
        # a top-tap conversion that reads UDF leaves tap 0 alone, so it is not refused as a trim point
        if ptap == top:
            return [int(convert(options.corner, temp, "fast", 0, top)["code"]) for temp in temps]
        return [trim_point(options.corner, temp, "fast", 0) for temp in temps]

    first, tops, chosen = trim.search_full_scale(options.t1, options.t2, fast_codes)
    points = [(temp, trim_point(options.corner, temp, options.range_name, chosen.setting, chosen.ptap))
              for temp in (options.t1, options.t2)]
    TRIM_FOLDER.mkdir(parents=True, exist_ok=True)
    codes = TRIM_FOLDER / f"codes_{options.corner}.txt"
    kept = [line for line in codes.read_text().splitlines() if not line.startswith(options.range_name + " ")] if codes.exists() else []
    codes.write_text("\n".join(kept + [f"{options.range_name} {temp:g} {code}" for temp, code in points]) + "\n")
    words_path = TRIM_FOLDER / f"words_{options.corner}.txt"
    words = trim.trim(codes, options.range_name, options.t1, options.t2, words_path, chosen.setting, chosen.ptap)
    print(f"fast codes at FSTRIM 0: {first[0]} at {options.t1:g} C, {first[1]} at {options.t2:g} C"
          + ("" if tops is None else f"; with PTAP {top}: {tops[0]} and {tops[1]}"))
    print(f"FSTRIM = {chosen.setting}, PTAP = {chosen.ptap} (fast codes extrapolated to {float(chosen.cold):.1f} at"
          f" {trim.ENDS_C[0]} C and {float(chosen.hot):.1f} at {trim.ENDS_C[1]} C, span {float(chosen.span):.3f})")
    print(f"{options.range_name} range at {options.corner}, FSTRIM {chosen.setting}, PTAP {chosen.ptap}: codes"
          f" {points[0][1]} at {options.t1:g} C,"
          f" {points[1][1]} at {options.t2:g} C")
    print(f"GAIN = {words.gain}")
    print(f"OFFSET = {words.offset}")
    print(f"words written to {words_path.relative_to(ROOT)}")


def command_model(options):
    """The model bench at one corner; prints the model's error after trim at every temperature of the range."""
    figures = signoff_sim("model", options.corner, ("fstrim", "ptap", "code_diff_fast_lsb", "err_fine_abs_c"))
    table = SIM_FOLDER / f"model_{options.corner}" / "spec" / "model" / options.corner / "model_sweep.txt"
    try:
        rows = model.read_sweep(table)
    except model.ModelError as error:
        raise CliError(f"the model bench's sweep: {error}") from None
    column = 2 if options.range_name == "fine" else 4
    print(f"Real-number model at {options.corner}, {options.range_name} range, FSTRIM {int(figures['fstrim'])},"
          f" PTAP {int(figures['ptap'])},"
          f" trimmed at {bench.TRIM_C[0]} and {bench.TRIM_C[1]} C (parameters from this corner's block runs)")
    print(f"{'temp C':>7}{'code':>7}{'error C':>9}")
    for row in rows:
        print(f"{row[0]:7g}{int(row[column - 1]):7d}{row[column]:9.3f}")
    print(f"worst error {max(abs(row[column]) for row in rows):.3f} C; model fast codes against the transistors' at five"
          f" temperatures: within {int(figures['code_diff_fast_lsb'])} LSB")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m limos.cli")
    commands = parser.add_subparsers(dest="command", required=True)
    sim = commands.add_parser("sim", help="one whole conversion; prints the raw code")
    sweep = commands.add_parser("sweep", help="eight temperatures at every corner; prints the error after trim")
    trimming = commands.add_parser("trim", help="two conversions; writes GAIN and OFFSET for the range")
    model = commands.add_parser("model", help="the real-number model over -20 to 120 C; prints the error after trim")
    for command in (sim, sweep, trimming, model):
        command.add_argument("--range", dest="range_name", required=True, choices=tuple(RANGE_PARAM))
    for command in (sim, trimming, model):
        command.add_argument("--corner", required=True, choices=CORNERS)
    sim.add_argument("--temp", required=True, type=temperature)
    sim.add_argument("--fstrim", type=fstrim_setting, default=7)
    sim.add_argument("--ptap", type=ptap_setting, default=0)
    trimming.add_argument("--t1", required=True, type=temperature)
    trimming.add_argument("--t2", required=True, type=temperature)
    options = parser.parse_args(argv)
    try:
        {"sim": command_sim, "sweep": command_sweep, "trim": command_trim, "model": command_model}[options.command](options)
    except (CliError, trim.TrimError) as error:
        print(f"{parser.prog} {options.command}: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
