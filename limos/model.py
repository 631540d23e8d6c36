"""Command bench `model`: block runs at the corner, the real-number model's parameters from them, and the
model's conversions with the logic in Icarus, against whole transistor conversions."""

import concurrent.futures
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import bench, convert, measure, trim

ROOT = convert.ROOT
BENCHES = ROOT / "benches"
SOURCES = [ROOT / "model" / "limos_model_tb.sv", ROOT / "model" / "limos_analog_model.sv",
           ROOT / "rtl" / "limos_logic.sv", ROOT / "rtl" / "limos_ctrl.sv", ROOT / "rtl" / "limos_readout.sv"]

SWEEP_C = tuple(range(-20, 121))
CHECK_C = (-20, 0, 45, 85, 120)  # five of the sweep bench's temperatures, whose conversions it shares
COMPARATOR_C = (-20, 50, 120)
RELEASE_C = (-20, 50, 120)  # as in the release deck's foreach
HOLD_V = 0.4          # VRAMP above the pedestal in the sensor's DC sweep
COMPARATOR_STEP_V = 0.1  # INN steps to this far below INP, then ramps
SENSOR_AGREEMENT_V = 2e-3  # VSENSE in the comparator run against the DC sweep
RAMP_SKIP_S = 0.5e-6  # after the release, before the slope fit
RAMP_TOP_V = 1.1
RELEASE_ORDER = ("fine", "fast")  # release runs, in the order of the model's release record
CONVERSION = re.compile(r"^conversion (fine|fast) (\d+) (\S+) (\S+) code (\d+) ovf ([01]) udf ([01]) temp (-?\d+) clocks (\d+)$")


class ModelError(Exception):
    pass


@dataclasses.dataclass
class Parameters:
    vdda: float
    sensor: np.ndarray       # rows of temp_c, vsense, vped, i_fine, i_fast
    g_fine: float = 0.0
    g_fast: float = 0.0
    dvsense_dvdda: float = 0.0
    dvped_dvdda: float = 0.0
    di_dvdda: float = 0.0
    c_fixed: float = 0.0
    c_unit: float = 0.0
    release: list = dataclasses.field(default_factory=list)     # (temp_c, q per RELEASE_ORDER), C
    comparator: list = dataclasses.field(default_factory=list)  # (temp_c, td_s, vos_v)

    def at(self, temp, column):
        return float(np.interp(temp, self.sensor[:, 0], self.sensor[:, column]))

    def current(self, temp, range_name, volts=None):
        """Ramp current at a temperature, at VRAMP = volts (default: the hold level of the DC sweep)."""
        current = self.at(temp, 3 if range_name == "fine" else 4)
        if volts is None:
            return current
        g = self.g_fine if range_name == "fine" else self.g_fast
        return current * (1 - g * (volts - self.at(temp, 2) - HOLD_V))

    def capacitor(self, setting):
        return self.c_fixed + self.c_unit * setting

    def text(self, corner):
        lines = [f"# LIMOS real-number model parameters, corner {corner}; written by python3 -m limos.model",
                 f"supply {self.vdda:.6g} {self.dvsense_dvdda:.6e} {self.dvped_dvdda:.6e} {self.di_dvdda:.6e}",
                 f"hold {HOLD_V:g}",
                 f"capacitor {self.c_fixed:.6e} {self.c_unit:.6e}",
                 f"conductance {self.g_fine:.6e} {self.g_fast:.6e}"]
        lines += [f"sensor {row[0]:g} {row[1]:.7f} {row[2]:.7f} {row[3]:.6e} {row[4]:.6e}" for row in self.sensor]
        lines += [f"release {row[0]:g} " + " ".join(f"{charge:.6e}" for charge in row[1:]) for row in self.release]
        lines += [f"comparator {temp:g} {delay:.6e} {offset:.6e}" for temp, delay, offset in self.comparator]
        return "\n".join(lines) + "\n"


# BLOCK RUNS

def block_deck(name, deck, header, netlist, params=(), temp=None):
    """A block deck after the corner's header, at the corner's temperature unless one is given."""
    corner = Path(header).read_text().splitlines() if temp is None else [*convert.header_lines(header), f".temp {temp:g}"]
    lines = [f"* LIMOS model parameters: {name}", *corner]
    lines += [f".param {key}={value:.9g}" for key, value in params]
    lines += [f'.include "{netlist}"', *convert.deck_body(deck, [key for key, _ in params]), ".end", ""]
    return "\n".join(lines)


def slope_of(x, y):
    return measure.fit_line(x, y)[0]


def sensor_run(header, netlist, folder, vdda, ptap):
    """DC sweeps at the part's pedestal tap: the sensor table over temperature per range, the ramp current
    against VRAMP, the supply."""
    deck = block_deck("sensor", BENCHES / "model_sensor.sp", header, netlist, [("hold", HOLD_V), ("ptap", ptap)])
    where, _ = convert.simulate("model_sensor", deck, folder)
    tables = {}
    for range_name in ("fine", "fast"):
        temps, sweep = measure.read_wrdata(where / f"model_sensor_{range_name}.txt", ["vsense", "vped", "current"])
        if len(temps) != len(SWEEP_C) or abs(temps[0] - SWEEP_C[0]) > 1e-6 or abs(temps[-1] - SWEEP_C[-1]) > 1e-6:
            raise ModelError(f"model_sensor_{range_name}.txt holds {len(temps)} temperatures, not -20 to 120 C in 1 C steps")
        tables[range_name] = sweep
        holds, held = measure.read_wrdata(where / f"model_hold_{range_name}.txt", ["current"])
        at_hold = float(np.interp(HOLD_V, holds, held["current"]))
        tables[f"g_{range_name}"] = -slope_of(holds, held["current"]) / at_hold
    supplies, supplied = measure.read_wrdata(where / "model_supply_fine.txt", ["vsense", "vped", "current"])
    current = float(np.interp(vdda, supplies, supplied["current"]))
    fine, fast = tables["fine"], tables["fast"]
    if np.any(fine["current"] <= 0) or np.any(fast["current"] <= 0):
        raise ModelError("the DC sweep gives no ramp current at some temperature")
    sensor = np.column_stack([temps, fine["vsense"], fine["vped"], fine["current"], fast["current"]])
    return Parameters(vdda=vdda, sensor=sensor, g_fine=tables["g_fine"], g_fast=tables["g_fast"],
                      dvsense_dvdda=slope_of(supplies, supplied["vsense"]), dvped_dvdda=slope_of(supplies, supplied["vped"]),
                      di_dvdda=slope_of(supplies, supplied["current"]) / current)


@dataclasses.dataclass
class Ramp:
    range_name: str
    setting: int
    slope: float     # V/s over the fit window
    start: float     # V, the fitted line at the release
    middle: float    # V, middle of the fit window
    pedestal: float  # V, BOT at the start of the saved waveform


def ramp_line(path, vddd, name):
    """Slope, start, middle and pedestal of a ramp released by RST falling through VDDD/2, saved from 1.9 us."""
    time, waves = measure.read_wrdata(path, ["rst", "vramp", "bot"])
    falling = np.nonzero((waves["rst"][:-1] >= vddd / 2) & (waves["rst"][1:] < vddd / 2))[0]
    if len(falling) != 1:
        raise ModelError(f"{name}: RST falls {len(falling)} times in {path.name}, not once")
    index = falling[0]
    fraction = (waves["rst"][index] - vddd / 2) / (waves["rst"][index] - waves["rst"][index + 1])
    release = time[index] + fraction * (time[index + 1] - time[index])
    keep = (time >= release + RAMP_SKIP_S) & (waves["vramp"] <= RAMP_TOP_V)
    if keep.sum() < 20:
        raise ModelError(f"{name}: {keep.sum()} samples of the ramp to fit in {path.name}")
    slope, intercept = measure.fit_line(time[keep] - release, waves["vramp"][keep])
    if slope <= 0:
        raise ModelError(f"{name}: the ramp does not rise in {path.name} ({slope:.3g} V/s)")
    middle = float(np.mean(waves["vramp"][keep][[0, -1]]))
    # the pedestal as the model takes it: BOT in reset, before the ramp current starts
    return Ramp("", 0, slope, intercept, middle, float(waves["bot"][0]))


def analog_params(range_name, setting, ptap):
    return [("range", convert.RANGES[range_name]), ("fstrim", setting), ("ptap", ptap)]


def ramp_run(header, netlist, folder, range_name, setting, ptap, vddd, corner_temp):
    """The ramp's slope at the corner's temperature, RANGE held."""
    name = f"model_ramp_{range_name}_fs{setting}"
    deck = block_deck(name, BENCHES / "model_ramp.sp", header, netlist, analog_params(range_name, setting, ptap))
    where, _ = convert.simulate(name, deck, folder, temps=[corner_temp])
    ramp = ramp_line(where / "model_ramp.txt", vddd, name)
    return dataclasses.replace(ramp, range_name=range_name, setting=setting)


def release_run(header, netlist, folder, range_name, setting, ptap, vddd):
    """The ramp's start above the pedestal at each release temperature."""
    name = f"model_release_{range_name}_fs{setting}"
    deck = block_deck(name, BENCHES / "model_release.sp", header, netlist, analog_params(range_name, setting, ptap))
    where, _ = convert.simulate(name, deck, folder, temps=RELEASE_C)
    steps = {}
    for temp in RELEASE_C:
        ramp = ramp_line(where / f"model_release_{temp:g}.txt", vddd, name)
        steps[temp] = ramp.start - ramp.pedestal
    return steps


def comparator_run(header, netlist, folder, parameters, temp, setting):
    """Delay and offset of the comparator at the sensor's level, from ramps of the fine and the fast slope."""
    vsense, vped = parameters.at(temp, 1), parameters.at(temp, 2)
    vstart = max(vped, vsense - COMPARATOR_STEP_V)
    tstart = 2e-6
    delays = {}
    slopes = {}
    for range_name in ("fine", "fast"):
        slopes[range_name] = parameters.current(temp, range_name, (vsense + vstart) / 2) / parameters.capacitor(setting)
        name = f"model_cmp_{range_name}_{bench.label(temp)}"
        deck = block_deck(name, BENCHES / "model_cmp.sp", header, netlist,
                          [("vin", vsense), ("vped", vped), ("vstart", vstart), ("slope", slopes[range_name]),
                           ("tstart", tstart)], temp=temp)
        _, text = convert.simulate(name, deck, folder, temps=[temp])
        values = convert.printed_values(text)
        if "cmp_rise_s" not in values or "inp_v" not in values:
            raise ModelError(f"{name}: the comparator did not switch (see {folder / name})")
        if abs(values["inp_v"] - vsense) > SENSOR_AGREEMENT_V:
            raise ModelError(f"{name}: VSENSE is {values['inp_v']:.4f} V before the ramp, and {vsense:.4f} V in the DC sweep")
        crossing = tstart + 1e-9 + (vsense - vstart) / slopes[range_name]
        delays[range_name] = values["cmp_rise_s"] - crossing
    return (temp, *delay_and_offset(delays["fine"], slopes["fine"], delays["fast"], slopes["fast"]))


def delay_and_offset(delay_fine, slope_fine, delay_fast, slope_fast):
    """The comparator's own delay and input offset from its delays at two ramp slopes, since a ramp of
    slope s reaches the threshold VSENSE + Vos after Vos/s: delay = td + Vos/s."""
    if slope_fine <= 0 or slope_fast <= 0 or slope_fine == slope_fast:
        raise ModelError(f"slopes {slope_fine:.4g} and {slope_fast:.4g} V/s cannot separate delay and offset")
    offset = (delay_fine - delay_fast) / (1 / slope_fine - 1 / slope_fast)
    return delay_fast - offset / slope_fast, offset


# MODEL RUNS IN ICARUS

def compile_model(folder):
    vvp = folder / "limos_model_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "limos_model_tb", "-o", str(vvp), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return vvp


def model_conversions(vvp, params_path, jobs, folder, name):
    """Runs the model's testbench on a jobs file; returns (range, fstrim, temp, vdda) -> (code, ovf, udf, temp_word)."""
    jobs_path = folder / f"{name}_jobs.txt"
    jobs_path.write_text("\n".join(jobs) + "\n")
    log = folder / f"{name}.log"
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={params_path}", f"+jobs={jobs_path}"],
                          capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"FATAL|ERROR", done.stdout + done.stderr):
        raise ModelError(f"the model run {name} failed (see {log})")
    return parse_conversions(done.stdout, sum(1 for job in jobs if job.startswith("convert ")), log)


def parse_conversions(text, wanted, log):
    """The testbench's conversion lines as (range, fstrim, temp, vdda) -> (code, ovf, udf, temp_word)."""
    if "jobs done" not in text:
        raise ModelError(f"the model run stopped before its last job (see {log})")
    results = {}
    for line in text.splitlines():
        if line.startswith("conversion "):
            match = CONVERSION.match(line.strip())
            if not match:
                raise ModelError(f"{log}: unparsed line: {line.strip()}")
            key = (match[1], int(match[2]), round(float(match[3]), 3), round(float(match[4]), 3))
            results[key] = tuple(int(match[index]) for index in (5, 6, 7, 8))
    if len(results) != wanted:
        raise ModelError(f"the model run reported {len(results)} conversions, not {wanted} (see {log})")
    return results


def worst_difference(pairs):
    """The largest code difference, in LSB, of (model, transistors) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise ModelError("no conversions to compare")
    return max(abs(model - transistors) for model, transistors in pairs)


def read_sweep(path):
    """The rows `temp_c fine_code fine_error_c fast_code fast_error_c` of a model_sweep.txt, -20 to 120 C in 1 C steps."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: not found")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != 5 or not all(np.isfinite(values)):
            raise ModelError(f"{path}:{number}: not a row `temp_c fine_code fine_error_c fast_code fast_error_c`")
        rows.append(values)
    table = np.array(rows).reshape(-1, 5)
    if table.shape[0] != len(SWEEP_C) or not np.array_equal(table[:, 0], SWEEP_C):
        raise ModelError(f"{path}: temperatures are not {SWEEP_C[0]} to {SWEEP_C[-1]} C in 1 C steps")
    return table


def convert_job(range_name, setting, temp, vdda):
    return f"convert {range_name} {setting} {temp:g} {vdda:g}"


# BENCH

def fit(parameters, ramps, releases, setting, corner_temp):
    """The capacitor line from the ramps and the release charges from the release steps, in place."""
    capacitors = {}
    for ramp in ramps:
        capacitors[ramp.range_name, ramp.setting] = parameters.current(corner_temp, ramp.range_name, ramp.middle) / ramp.slope
    other = next(ramp.setting for ramp in ramps if ramp.setting != setting)
    parameters.c_unit = (capacitors["fast", setting] - capacitors["fast", other]) / (setting - other)
    parameters.c_fixed = capacitors["fast", setting] - setting * parameters.c_unit
    if parameters.c_unit <= 0 or parameters.c_fixed <= 0:
        raise ModelError(f"capacitor fit {parameters.c_fixed:.3g} F + {parameters.c_unit:.3g} F a step is not physical")
    capacitor = parameters.capacitor(setting)
    parameters.release = [(temp, *(releases[key][temp] * capacitor for key in RELEASE_ORDER)) for temp in RELEASE_C]
    return capacitors


def errors_of(results, range_name, setting, vdda, table):
    errors = {}
    for temp in SWEEP_C:
        code, ovf, udf, word = results[range_name, setting, round(float(temp), 3), round(vdda, 3)]
        expected = trim.readout(table, range_name, code, bool(ovf), bool(udf))
        if word != expected:
            raise ModelError(f"limos_readout gives TEMP {word} for {range_name} code {code} (ovf {ovf}, udf {udf}),"
                             f" the trim's readout {expected}")
        errors[temp] = word / 2**trim.TEMP_FRACTION_BITS - temp
    return errors


def run_bench():
    header, netlist, folder = convert.environment_paths()
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    vdda = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    workers = int(os.environ.get("LIMOS_WORKERS", "4"))

    # Each task is one single-threaded ngspice run. FSTRIM and the pedestal tap are searched on transistors
    # first, so that the model's blocks run and the transistors convert at the part's setting.
    chosen = bench.full_scale(header, netlist, folder)
    setting, ptap = chosen.setting, chosen.ptap
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        sensor = pool.submit(sensor_run, header, netlist, folder, vdda, ptap)
        other = 0 if setting >= 8 else 15
        ramps = [pool.submit(ramp_run, header, netlist, folder, range_name, value, ptap, vddd, corner_temp)
                 for range_name, value in (("fast", setting), ("fast", other))]
        releases = {range_name: pool.submit(release_run, header, netlist, folder, range_name, setting, ptap, vddd)
                    for range_name in RELEASE_ORDER}
        checks = [pool.submit(convert.run, convert.Job(temp, "fast", None, setting, ptap), header, netlist, folder)
                  for temp in CHECK_C]
        parameters = sensor.result()
        capacitors = fit(parameters, [task.result() for task in ramps], {key: task.result() for key, task in releases.items()},
                         setting, corner_temp)
        comparators = [pool.submit(comparator_run, header, netlist, folder, parameters, temp, setting) for temp in COMPARATOR_C]
        parameters.comparator = [task.result() for task in comparators]
        transistors = [task.result() for task in checks]

    params_path = folder / "model_params.txt"
    params_path.write_text(parameters.text(corner))
    vvp = compile_model(folder)

    # TRIM POINTS AND THE FIVE CHECK TEMPERATURES
    jobs = [convert_job(range_name, setting, temp, vdda) for range_name in ("fine", "fast") for temp in bench.TRIM_C]
    # each transistor conversion starts from power-up with RANGE held, so its fast START holds no reset
    # clocks more; the logic is reset before each check conversion likewise
    for temp in CHECK_C:
        jobs += ["reset", convert_job("fast", setting, temp, vdda)]
    points = model_conversions(vvp, params_path, jobs, folder, "model_trim")
    table = {}
    for range_name in ("fine", "fast"):
        codes = [points[range_name, setting, float(temp), round(vdda, 3)] for temp in bench.TRIM_C]
        for (code, ovf, udf, _), temp in zip(codes, bench.TRIM_C):
            if ovf or udf:
                raise ModelError(f"the model's {range_name} conversion at {temp} C reads {'OVF' if ovf else 'UDF'}")
        table[range_name] = trim.derive_words(range_name, bench.TRIM_C[0], codes[0][0], bench.TRIM_C[1], codes[1][0])

    # SWEEP WITH THE WORDS, THROUGH THE READOUT
    words = f"words {table['fine'].gain} {table['fine'].offset} {table['fast'].gain} {table['fast'].offset}"
    jobs = [words] + [convert_job(range_name, setting, temp, vdda) for range_name in ("fine", "fast") for temp in SWEEP_C]
    sweep = model_conversions(vvp, params_path, jobs, folder, "model_sweep")
    errors = {range_name: errors_of(sweep, range_name, setting, vdda, table) for range_name in ("fine", "fast")}

    with open(folder / "model_sweep.txt", "w") as out:
        out.write("# temp_c fine_code fine_error_c fast_code fast_error_c; real-number model, trimmed at 25 and 100 C\n")
        for temp in SWEEP_C:
            key = round(float(temp), 3), round(vdda, 3)
            out.write(f"{temp} {sweep['fine', setting, key[0], key[1]][0]} {errors['fine'][temp]:.4f}"
                      f" {sweep['fast', setting, key[0], key[1]][0]} {errors['fast'][temp]:.4f}\n")

    # FIGURES
    print(f"c_fixed_pf = {parameters.c_fixed * 1e12:.4f}")
    print(f"c_unit_pf = {parameters.c_unit * 1e12:.4f}")
    print(f"c_fast_pf = {capacitors['fast', setting] * 1e12:.4f}")
    for row in parameters.release:
        for range_name, charge in zip(RELEASE_ORDER, row[1:]):
            print(f"release_{range_name}_mv_at_{bench.label(row[0])} = {charge / parameters.capacitor(setting) * 1e3:.3f}")
    print(f"g_fine_ppm_per_v = {parameters.g_fine * 1e6:.1f}")
    print(f"g_fast_ppm_per_v = {parameters.g_fast * 1e6:.1f}")
    print(f"dvsense_dvdda_mv_per_v = {parameters.dvsense_dvdda * 1e3:.4f}")
    for temp, delay, offset in parameters.comparator:
        print(f"cmp_delay_ns_at_{bench.label(temp)} = {delay * 1e9:.2f}")
        print(f"cmp_offset_mv_at_{bench.label(temp)} = {offset * 1e3:.3f}")
    pairs = []
    for result in transistors:
        temp = result.job.temp
        code = points["fast", setting, float(temp), round(vdda, 3)][0]
        print(f"code_at_{bench.label(temp)} = {result.code}")
        print(f"model_code_at_{bench.label(temp)} = {code}")
        pairs.append((code, result.code))
    print(f"code_diff_fast_lsb = {worst_difference(pairs)}")
    print(f"gain_fine_word = {table['fine'].gain}")
    print(f"offset_fine_word = {table['fine'].offset}")
    for temp in SWEEP_C[::10]:
        print(f"err_fine_at_{bench.label(temp)}_c = {errors['fine'][temp]:.4f}")
    print(f"err_fast_model_abs_c = {measure.worst_abs(errors['fast'].values()):.4f}")
    print(f"err_fine_abs_c = {measure.worst_abs(errors['fine'].values()):.4f}")


def main(argv=None):
    try:
        run_bench()
    except (convert.ConversionError, measure.MeasureError, trim.TrimError, ModelError) as error:
        print(f"python3 -m limos.model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
