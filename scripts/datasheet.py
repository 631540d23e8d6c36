"""LIMOS datasheet: plots and the characteristics table from the folders of finished signoff runs."""

import argparse
import csv
import datetime
import io
import math
import os
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from limos import bench, measure, model  # noqa: E402

PROG = "python3 scripts/datasheet.py"
DPI = 80
TRANSISTORS = "transistors, core and comparator extracted"
SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "routed logic"}
SOURCE_NOTES = (
    ("model", "the real-number model, its parameters from block runs on transistors with the core and comparator extracted"),
    ("RTL in Icarus", "the logic's SystemVerilog in Icarus Verilog around the real-number model"),
    ("routed logic", "the logic through the stock OpenROAD flow on sg13g2_stdcell"),
    ("extracted core", "the drawn limos_core alone, from its extraction, biased by kit devices"),
    (TRANSISTORS, "the whole circuit on transistors, limos_core and limos_cmp from their extractions"),
)
FAST_ERROR_ROW = "error_fast_trimmed"
FINE_ERROR_ROW = "error_fine_model"
SENSOR_COLUMNS = ["vsense", "bot", "iramp", "istack"]
RAMP_COLUMNS = ["vramp", "vsense"]
CONVERSION_COLUMNS = ["vramp", "vsense", "cmp", "rst", "done"]
FIGURE_LINE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")
STATISTIC = re.compile(r", (?P<text>(?:mean|sigma|sigma/mean|3sigma) of \d+ samples)")
WHERE_PART = re.compile(r"[ _](?:sample[ _](?P<sample>\d+)|(?P<name>[a-z][a-z0-9]*)[=_](?P<value>[^ _]+))")


class DatasheetError(Exception):
    """Bad input, told in one line that names the file."""


# CONFIGURATIONS

@dataclass
class Row:
    name: str
    about: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    corners: tuple
    source: str
    values: dict = field(default_factory=dict)


@dataclass
class Config:
    path: Path
    corners: dict
    rows: list


def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: configuration not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not TOML: {error}") from None


def load_config(path, core=False):
    """Corners and [[spec]] rows of a signoff configuration with the files it includes, in signoff's order."""
    path = Path(path)
    tables = []

    def read(file, depth=0):
        data = read_toml(file)
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            # signoff reads every path of a configuration from the project's root
            if depth > 4:
                raise DatasheetError(f"{file}: includes nest too deep")
            read(ROOT / name, depth + 1)
        tables.append((file, data))

    read(path)
    corners, rows = {}, []
    for file, data in tables:
        for corner in data.get("corner", []):
            if not isinstance(corner.get("name"), str):
                raise DatasheetError(f"{file}: a [[corner]] has no name")
            corners.setdefault(corner["name"], corner)
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    for file, data in tables:
        for spec in data.get("spec", []):
            name, figure = spec.get("name"), spec.get("figure")
            if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
                raise DatasheetError(f"{file}: a [[spec]] row lacks a name or a figure BENCH.NAME")
            judged = tuple(spec.get("corners", corners))
            unknown = [corner for corner in judged if corner not in corners]
            if unknown:
                raise DatasheetError(f"{file}: row {name} names unknown corners {', '.join(unknown)}")
            source = "extracted core" if core else SOURCES.get(figure.split(".")[0], TRANSISTORS)
            rows.append(Row(name, spec.get("about", ""), figure, spec.get("min"), spec.get("max"),
                            spec.get("unit", ""), bool(spec.get("stretch", False)), judged, source))
    # a stretch row without words takes its binding row's
    for row in rows:
        if not row.about:
            bound = next((other.about for other in rows if other.figure == row.figure and other.about), row.figure)
            row.about = f"{bound} (stretch goal)" if row.stretch else bound
    return Config(path, corners, rows)


def row_named(config, name):
    for row in config.rows:
        if row.name == name and not row.stretch:
            return row
    raise DatasheetError(f"{config.path}: no [[spec]] row {name}")


# RUN FILES

def need_file(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    return path


def read_wrdata(path, columns):
    try:
        return measure.read_wrdata(need_file(path), columns)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def read_figures(path):
    """Lines `name = number` of a command's log; any other line is an error."""
    figures = {}
    for number, line in enumerate(need_file(path).read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: not a line `name = number`: {line.strip()[:60]}")
        if match.group(1) in figures:
            raise DatasheetError(f"{path}:{number}: {match.group(1)} printed twice")
        figures[match.group(1)] = value
    return figures


def figure_of(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path}: no line `{name} = ...`")
    return figures[name]


def read_sweep(folder):
    """Fast codes and trimmed errors at the sweep's temperatures, and the FSTRIM and PTAP chosen."""
    path = folder / "command.log"
    figures = read_figures(path)
    temps = np.array(bench.SWEEP_C, float)
    codes = np.array([figure_of(figures, f"code_at_{bench.label(temp)}", path) for temp in bench.SWEEP_C])
    errors = np.array([figure_of(figures, f"err_at_{bench.label(temp)}_c", path) for temp in bench.SWEEP_C])
    return temps, codes, errors, (int(figure_of(figures, "fstrim", path)), int(figure_of(figures, "ptap", path)))


def read_model_sweep(path):
    """Temperature, fine error and fast error of the model's sweep, -20 to 120 C in 1 C steps."""
    try:
        table = model.read_sweep(path)
    except model.ModelError as error:
        raise DatasheetError(str(error)) from None
    return table[:, 0], table[:, 2], table[:, 4]


def printed_inl(folder):
    """The post script's INL figures, where its log is kept."""
    path = folder / "post.log"
    if not path.is_file():
        return {}
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if match and match.group(1).startswith("inl_lsb_trims_"):
            try:
                found[match.group(1).removeprefix("inl_lsb_trims_")] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: not a number: {line.strip()[:60]}") from None
    return found


def ramp_deviation(path):
    """VRAMP over the bench's window and its distance from the best-fit line there, in LSB as
    limos.measure.ramp_inl_lsb counts them; the peak is that function's figure."""
    time, waves = read_wrdata(path, RAMP_COLUMNS)
    vramp = waves["vramp"]
    low, high = bench.RAMP_WINDOW_V[0], min(bench.RAMP_WINDOW_V[1], 0.95 * float(vramp.max()))
    try:
        t, v = measure.within(time, vramp, low, high)
        slope, intercept = measure.fit_line(t, v)
        peak = measure.ramp_inl_lsb(time, vramp, low, high)
    except measure.MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from None
    deviation = (v - (slope * t + intercept)) / (slope * measure.CLOCK_S)
    return v, deviation, peak


def read_values(path, configs):
    """spec/values.csv of a run, into each row's values: {corner: [(value, conditions, netlist)]}."""
    rows = {row.name: row for config in configs for row in config.rows}
    corners = [name for config in configs for name in config.corners]
    text = need_file(path).read_text(errors="replace")
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}:1: header is not row,where,value,unit,netlist")
    seen = set()
    for fields in reader:
        number = reader.line_num
        if not fields:
            continue
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected 5")
        name, where, value, unit, netlist = fields
        if name not in rows:
            raise DatasheetError(f"{path}:{number}: {name} is no [[spec]] row of {', '.join(str(c.path) for c in configs)}")
        row = rows[name]
        try:
            number_value = float(value)
        except ValueError:
            number_value = math.nan
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: value {value!r} of {name} is not a number")
        if unit != row.unit:
            raise DatasheetError(f"{path}:{number}: unit {unit!r} of {name}, its row says {row.unit!r}")
        corner, conditions = split_where(where, corners, f"{path}:{number}")
        if corner not in row.corners:
            raise DatasheetError(f"{path}:{number}: {name} is not judged at {corner}")
        if (name, where) in seen:
            raise DatasheetError(f"{path}:{number}: {name} at {where} given twice")
        seen.add((name, where))
        row.values.setdefault(corner, []).append((number_value, conditions, netlist))


def split_where(where, corners, place):
    """A corner and its conditions, from `typ`, `typ sample 3`, `typ_sample_3`, `typ temp=-20`, `typ_temp_-20` or,
    for a row judged on a statistic of its samples, `ss_bcs, sigma of 10 samples`."""
    for corner in sorted(corners, key=len, reverse=True):
        if where == corner or where.startswith((corner + " ", corner + "_")):
            break
        statistic = STATISTIC.fullmatch(where[len(corner):]) if where.startswith(corner + ", ") else None
        if statistic:
            return corner, (statistic["text"],)
    else:
        raise DatasheetError(f"{place}: {where!r} names no corner of the run")
    rest, position, conditions = where[len(corner):], 0, []
    while position < len(rest):
        match = WHERE_PART.match(rest, position)
        if not match:
            raise DatasheetError(f"{place}: cannot read {where!r} as a corner, samples and conditions")
        conditions.append(f"sample {match['sample']}" if match["sample"] else f"{match['name']}={match['value']}")
        position = match.end()
    return corner, tuple(conditions)


# TABLE

def number_text(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.5g}"


def outside(row, value):
    return (row.low is not None and value < row.low) or (row.high is not None and value > row.high)


def cell(row, corner):
    """Text of a row at a corner: blank where not judged, '-' where judged with no figure, a..b over samples."""
    if corner not in row.corners:
        return "", None
    values = [value for value, _, _ in row.values.get(corner, [])]
    if not values:
        return "-", values
    text = number_text(values[0]) if len(values) == 1 else f"{number_text(min(values))}..{number_text(max(values))}"
    return text, values


def limit_text(value):
    return "" if value is None else number_text(float(value))


def markdown(configs, corners, run_name, folders, figures):
    lines = [f"<!-- Generated by scripts/datasheet.py from {' and '.join(folders)}; do not edit by hand. -->",
             "# LIMOS characteristics", "",
             f"Run: {run_name}. Generated by `{PROG}` from the signoff run folders {' and '.join(f'`{f}`' for f in folders)}; "
             "regenerate it rather than edit it.", "",
             "## Corners", "",
             "| Corner | Process | VDDA (V) | VDDD (V) | Temperature (C) | Resistors | Capacitors |",
             "|---|---|---|---|---|---|---|"]
    for name, corner in corners.items():
        lines.append(f"| {name} | {corner.get('process', '')} | {corner.get('vdd', '')} | {corner.get('params', {}).get('vddd', '')}"
                     f" | {corner.get('temp', '')} | {corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")
    lines += ["", "Benches that sweep temperature set it themselves; the corner's temperature holds for the others.", "",
              "## Rows", "",
              "| Row | Parameter | Min | Max | Unit | " + " | ".join(corners) + " | Source |",
              "|---|---|---|---|---|" + "---|" * len(corners) + "---|"]
    for config in configs:
        for row in config.rows:
            cells = []
            for corner in corners:
                text, values = cell(row, corner)
                cells.append(f"**{text}**" if values and any(outside(row, value) for value in values) else text)
            lines.append(f"| {row.name} | {row.about.replace('|', '/')} | {limit_text(row.low)} | {limit_text(row.high)} | {row.unit} | "
                         + " | ".join(cells) + f" | {row.source} |")
    lines += ["",
              "Blank: the row is not judged at that corner. -: judged there, with no figure in this run. "
              "a..b: least and greatest over the mismatch samples or conditions at that corner. "
              "Bold: outside the limit. Stretch rows gate nothing.", "",
              "Sources: " + "; ".join(f"*{name}*: {text}" for name, text in SOURCE_NOTES) + ".", "",
              "## Figures", ""]
    for name, caption in figures:
        lines += [f"![{caption}]({name})", "", f"*{caption}.*", ""]
    return "\n".join(lines)


def table_csv(configs, corners):
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["row", "corner", "least", "greatest", "values", "conditions", "unit", "limit_min", "limit_max",
                     "stretch", "source", "netlist", "parameter"])
    for config in configs:
        for row in config.rows:
            for corner in corners:
                if corner not in row.corners:
                    continue
                found = row.values.get(corner, [])
                values = [value for value, _, _ in found]
                conditions = sorted({" ".join(part for part in c if not part.startswith("sample ")) for _, c, _ in found} - {""})
                netlists = sorted({netlist for _, _, netlist in found})
                writer.writerow([row.name, corner, repr(min(values)) if values else "", repr(max(values)) if values else "",
                                 len(values), ";".join(conditions), row.unit, limit_text(row.low), limit_text(row.high),
                                 "yes" if row.stretch else "no", row.source, ";".join(netlists), row.about])
    return out.getvalue()


# PLOTS

def titled(figure, what, source, run_name):
    figure.suptitle(f"{what}; {source}\n{run_name}", fontsize=10)
    figure.tight_layout()


def sensor_plot(data, run_name):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.9))
    for corner, (temp, vsense, codes_temp, codes, (fstrim, ptap)) in data.items():
        left.plot(temp, vsense, label=corner)
        right.plot(codes_temp, codes, marker="o", markersize=3, label=f"{corner}, FSTRIM {fstrim}, PTAP {ptap}")
    left.set_xlabel("temperature (C)")
    left.set_ylabel("VSENSE (V)")
    left.legend(fontsize=8)
    right.set_xlabel("temperature (C)")
    right.set_ylabel("fast code (LSB)")
    right.legend(fontsize=8)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    titled(figure, "Sensor voltage and fast code at every corner", TRANSISTORS, run_name)
    return figure


def error_plot(fast, fine, fast_limit, fine_limit, run_name):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.9))
    for corner, (temp, error) in fast.items():
        left.plot(temp, error, marker="o", markersize=3, label=corner)
    for corner, (temp, error) in fine.items():
        right.plot(temp, error, label=corner)
    for axes, limit, title, curves in ((left, fast_limit, "fast range, 8 bit", fast), (right, fine_limit, "fine range, 10 bit", fine)):
        for sign in (-1, 1):
            axes.axhline(sign * limit, color="black", linestyle="--", linewidth=1)
        worst = max(float(np.max(np.abs(error))) for _, error in curves.values())
        axes.set_ylim(-max(1.25 * limit, 1.1 * worst), max(1.25 * limit, 1.1 * worst))
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("temperature (C)")
        axes.set_ylabel("error after trim (C)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, ncol=2, loc="lower center")
    titled(figure, "Error after two-point trim at 25 and 100 C, limits dashed", f"fast: {TRANSISTORS}; fine: model", run_name)
    return figure


def inl_plot(data, limit, run_name):
    figure, axes_pair = plt.subplots(1, 2, figsize=(9, 3.9), sharey=True)
    for axes, trims in zip(axes_pair, ("off", "on")):
        for corner, curves in data.items():
            vramp, deviation, peak = curves[trims]
            axes.plot(vramp, deviation, label=f"{corner}, peak {peak:.4f} LSB")
        axes.set_title(f"every FSTRIM unit {trims}", fontsize=9)
        axes.set_xlabel("VRAMP (V)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    axes_pair[0].set_ylabel("INL (fine LSB)")
    limit_text = f", limit {limit:g} LSB" if limit is not None else ""
    titled(figure, f"Fine ramp: distance from its best-fit line over the sensor span{limit_text}", TRANSISTORS, run_name)
    return figure


def conversion_plot(time, waves, corner, temp, run_name):
    figure, axes = plt.subplots(4, 1, figsize=(8, 5.6), sharex=True, gridspec_kw={"height_ratios": [3, 1, 1, 1]})
    time = time * 1e6
    axes[0].plot(time, waves["vramp"], label="VRAMP")
    axes[0].plot(time, waves["vsense"], label="VSENSE")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8, loc="upper left")
    for panel, name in zip(axes[1:], ("rst", "cmp", "done")):
        panel.plot(time, waves[name], color="black", linewidth=1)
        panel.set_ylim(-0.2, 1.5)
        panel.set_yticks([0, 1.2])
        panel.set_ylabel(name.upper(), fontsize=8)
    for panel in axes:
        panel.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    titled(figure, f"One fast conversion, {corner} corner, {temp:g} C", f"{TRANSISTORS}, logic as RTL", run_name)
    return figure


# OUTPUT

def save_png(figure):
    def write(path):
        figure.savefig(path, format="png", dpi=DPI)
        plt.close(figure)
    return write


def save_text(text):
    def write(path):
        path.write_text(text)
    return write


def publish(out, outputs):
    """Every output to a temporary file first; renamed only when all are complete."""
    out.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for name, write in outputs:
            handle, temporary = tempfile.mkstemp(dir=out, prefix=f".{name}.", suffix=".part")
            os.close(handle)
            staged.append((Path(temporary), out / name))
            write(Path(temporary))
        # mkstemp makes files private; give them the umask's mode
        umask = os.umask(0)
        os.umask(umask)
        for temporary, final in staged:
            os.chmod(temporary, 0o666 & ~umask)
            os.replace(temporary, final)
    finally:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
    return [final for _, final in staged]


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def default_run_name(run):
    stamp = max(path.stat().st_mtime for path in (run / "spec" / "values.csv", run / "report.json") if path.is_file())
    when = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"signoff run in {shown(run)}, {when}"


def build(options):
    run, core_run, out = Path(options.run), Path(options.core_run), Path(options.out)
    for folder in (run, core_run):
        if not (folder / "spec").is_dir():
            raise DatasheetError(f"{folder / 'spec'}: not found (a finished `signoff run` leaves it)")
    whole = load_config(options.config)
    core = load_config(options.core_config, core=True)
    read_values(run / "spec" / "values.csv", [whole])
    read_values(core_run / "spec" / "values.csv", [core])
    run_name = options.run_name or default_run_name(run)
    corners = dict(whole.corners)
    for name, corner in core.corners.items():
        corners.setdefault(name, corner)
    spec = run / "spec"

    # INPUTS, ALL READ BEFORE ANY OUTPUT
    sensor, fast, fine, ramps = {}, {}, {}, {}
    for corner in whole.corners:
        temp, waves = read_wrdata(spec / "sensor" / corner / "sensor.txt", SENSOR_COLUMNS)
        sweep_temp, codes, errors, settings = read_sweep(spec / "sweep_fast" / corner)
        sensor[corner] = temp, waves["vsense"], sweep_temp, codes, settings
        fast[corner] = sweep_temp, errors
        model_temp, fine_error, _ = read_model_sweep(spec / "model" / corner / "model_sweep.txt")
        fine[corner] = model_temp, fine_error
        folder = spec / "ramp" / corner
        ramps[corner] = {"off": ramp_deviation(folder / "ramp_fine.txt"), "on": ramp_deviation(folder / "ramp_fine_on.txt")}
        for trims, printed in printed_inl(folder).items():
            if trims in ramps[corner] and abs(ramps[corner][trims][2] - printed) > 6e-5:
                raise DatasheetError(f"{folder / 'post.log'}: inl_lsb_trims_{trims} = {printed:g}, "
                                     f"but its ramp file gives {ramps[corner][trims][2]:.5f} LSB")
    typical = "typ" if "typ" in whole.corners else next(iter(whole.corners))
    conversion_time, conversion = read_wrdata(spec / "current" / typical / "conversion.txt", CONVERSION_COLUMNS)

    # OUTPUTS
    try:
        return publish(out, outputs_of(whole, core, corners, run_name, [shown(run), shown(core_run)],
                                       sensor, fast, fine, ramps, typical, conversion_time, conversion))
    finally:
        plt.close("all")


def outputs_of(whole, core, corners, run_name, folders, sensor, fast, fine, ramps, typical, conversion_time, conversion):
    ramp_rows = [row for row in whole.rows if row.figure == "ramp.inl_lsb" and not row.stretch]
    figures = [
        ("sensor_code.png", "VSENSE and the fast code against temperature at every corner, transistors with the core and comparator extracted",
         sensor_plot(sensor, run_name)),
        ("error_after_trim.png", "Error after two-point trim: fast range on transistors with the core and comparator extracted, fine range on the model",
         error_plot(fast, fine, row_named(whole, FAST_ERROR_ROW).high, row_named(whole, FINE_ERROR_ROW).high, run_name)),
        ("ramp_inl.png", "Fine ramp integral nonlinearity against VRAMP at every corner, transistors with the core and comparator extracted",
         inl_plot(ramps, ramp_rows[0].high if ramp_rows else None, run_name)),
        ("conversion.png", f"One fast conversion at the {typical} corner, {corners[typical].get('temp', 27):g} C, "
         "transistors with the core and comparator extracted and the logic as RTL",
         conversion_plot(conversion_time, conversion, typical, corners[typical].get("temp", 27), run_name)),
    ]
    captions = [(name, f"{caption}; {run_name}") for name, caption, _ in figures]
    outputs = [(name, save_png(figure)) for name, _, figure in figures]
    outputs.append(("characteristics.md", save_text(markdown([whole, core], corners, run_name, folders, captions) + "\n")))
    outputs.append(("characteristics.csv", save_text(table_csv([whole, core], corners))))
    return outputs


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROG, description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "limos"), help="folder of `signoff run signoff/limos.toml`")
    parser.add_argument("--core-run", default=str(ROOT / "build" / "signoff" / "limos_core"), help="folder of `signoff run signoff/limos_core.toml`")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "limos.toml"))
    parser.add_argument("--core-config", default=str(ROOT / "signoff" / "limos_core.toml"))
    parser.add_argument("--out", default=str(ROOT / "docs"), help="folder of the datasheet's files")
    parser.add_argument("--run-name", help="the run, as figures and tables name it, e.g. 'CI run of commit abc1234, 2026-12-24'")
    options = parser.parse_args(argv)
    try:
        written = build(options)
    except DatasheetError as error:
        print(f"{PROG}: error: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"{PROG}: error: {error.filename or ''}: {error.strerror or error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {shown(path)} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
