"""Command benches of LIMOS: the trimmed temperature sweep and the supply shift."""

import argparse
import os
import sys
from pathlib import Path

from . import convert, measure, trim

SWEEP_C = (-20, 0, 25, 45, 65, 85, 100, 120)
TRIM_C = (25, 100)
SUPPLIES_V = (3.0, 3.3, 3.6)
RAMP_WINDOW_V = (0.14, 1.1)


def label(temp):
    return f"{temp:g}".replace("-", "minus")


def full_scale(header, netlist, folder, vdda=None):
    """FSTRIM and PTAP as the part is trimmed: fast conversions at both trim points at the smallest capacitor
    and the lowest pedestal, and at both again with the top tap where a tap could bring the span nearer its
    target."""
    def fast_codes(temps, ptap):
        jobs = [convert.Job(temp, "fast", vdda, 0, ptap) for temp in temps]
        return [result.code for result in convert.run_all(jobs, header, netlist, folder)]

    codes, top_codes, chosen = trim.search_full_scale(*TRIM_C, fast_codes)
    for temp, code in zip(TRIM_C, codes):
        print(f"code_at_{label(temp)}_fs0 = {code}")
    for temp, code in zip(TRIM_C, top_codes or ()):
        print(f"code_at_{label(temp)}_fs0_top_tap = {code}")
    print(f"tap_conversions = {0 if top_codes is None else len(top_codes)}")
    print(f"fstrim = {chosen.setting}")
    print(f"ptap = {chosen.ptap}")
    return chosen


def sweep(range_name):
    header, netlist, folder = convert.environment_paths()
    chosen = full_scale(header, netlist, folder)
    results = convert.run_all([convert.Job(temp, range_name, None, chosen.setting, chosen.ptap) for temp in SWEEP_C],
                              header, netlist, folder)
    conversions = [(result.job.temp, result.code) for result in results]
    for result in results:
        print(f"code_at_{label(result.job.temp)} = {result.code}")
        print(f"ovf_at_{label(result.job.temp)} = {result.ovf}")
        print(f"udf_at_{label(result.job.temp)} = {result.udf}")
    errors, words = measure.trimmed_errors(range_name, conversions, *TRIM_C)
    for temp, error in errors.items():
        print(f"err_at_{label(temp)}_c = {error:.4f}")
    bits = trim.RANGES[range_name]
    codes = dict(conversions)
    print(f"gain_word = {words.gain}")
    print(f"offset_word = {words.offset}")
    print(f"err_abs_c = {measure.worst_abs(errors.values()):.4f}")
    print(f"code_min = {codes[min(SWEEP_C)]}")
    print(f"code_max = {codes[max(SWEEP_C)]}")
    print(f"span_frac = {measure.span_fraction(codes[min(SWEEP_C)], codes[max(SWEEP_C)], bits):.4f}")


def supply(range_name):
    header, netlist, folder = convert.environment_paths()
    temp = float(os.environ["SIGNOFF_TEMP"])
    chosen = full_scale(header, netlist, folder, 3.3)
    jobs = ([convert.Job(point, range_name, 3.3, chosen.setting, chosen.ptap) for point in TRIM_C]
            + [convert.Job(temp, range_name, volts, chosen.setting, chosen.ptap) for volts in SUPPLIES_V])
    results = convert.run_all(jobs, header, netlist, folder)
    trimmed, shifted = results[:len(TRIM_C)], results[len(TRIM_C):]
    words = trim.derive_words(range_name, TRIM_C[0], trimmed[0].code, TRIM_C[1], trimmed[1].code)
    for result in shifted:
        if result.ovf or result.udf:
            raise convert.ConversionError(f"{result.job.name}: no crossing (ovf {result.ovf}, udf {result.udf})")
        volts = f"{result.job.vdda:.1f}".replace(".", "v")
        print(f"code_at_{volts} = {result.code}")
        print(f"cross_us_at_{volts} = {result.cross_us:.5f}")
    print(f"gain_word = {words.gain}")
    print(f"shift_abs_c = {measure.supply_shift_c([result.cross_us * 1e-6 for result in shifted], words.gain):.4f}")


def ramp():
    """After the ramp deck: INL of the fine ramp and the fast-to-fine slope ratio over the sensor's span,
    with every FSTRIM unit off and with every one on; the worse of the two is the figure."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    inl, ratios = {}, {}
    for trims, suffix in (("off", ""), ("on", "_on")):
        fine_time, fine = measure.read_wrdata(folder / f"ramp_fine{suffix}.txt", ["vramp", "vsense"])
        fast_time, fast = measure.read_wrdata(folder / f"ramp_fast{suffix}.txt", ["vramp", "vsense"])
        # VSENSE spans 0.150 V (-20 C, ss_bcs) to 1.074 V (120 C, ff_wcs) over the corners; with every
        # trim unit on, the fine ramp ends lower and the window ends at 0.95 of its end
        low, high = RAMP_WINDOW_V[0], min(RAMP_WINDOW_V[1], 0.95 * float(fine["vramp"].max()))
        fine_slope = measure.ramp_slope(fine_time, fine["vramp"], low, high)
        fast_slope = measure.ramp_slope(fast_time, fast["vramp"], low, high)
        inl[trims] = measure.ramp_inl_lsb(fine_time, fine["vramp"], low, high)
        ratios[trims] = measure.slope_ratio(fine_slope, fast_slope)
        print(f"window_high_v_trims_{trims} = {high:.3f}")
        print(f"slope_fine_v_per_us_trims_{trims} = {fine_slope * 1e-6:.6f}")
        print(f"slope_fast_v_per_us_trims_{trims} = {fast_slope * 1e-6:.6f}")
        print(f"inl_lsb_trims_{trims} = {inl[trims]:.4f}")
        print(f"inl_fast_lsb_trims_{trims} = {measure.ramp_inl_lsb(fast_time, fast['vramp'], low, high):.4f}")
        print(f"ratio_trims_{trims} = {ratios[trims]:.5f}")
    print(f"window_low_v = {RAMP_WINDOW_V[0]:.3f}")
    print(f"inl_lsb = {max(inl.values()):.4f}")
    print(f"ratio = {max(ratios.values(), key=lambda ratio: abs(ratio - 4)):.5f}")


def range_from_signoff(given):
    """The range that signoff passes as the parameter SIGNOFF_RANGE, 1 fast and 0 fine; signoff sim
    --at=range=1 writes it as a real number, 1.0."""
    try:
        value = float(given)
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        raise ValueError(f"SIGNOFF_RANGE is {given!r}; it takes 1 (fast) or 0 (fine)")
    return "fast" if value == 1.0 else "fine"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m limos.bench")
    parser.add_argument("bench", choices=("sweep", "supply", "ramp"))
    parser.add_argument("--range", dest="range_name", choices=tuple(trim.RANGES))
    options = parser.parse_args(argv)
    if options.range_name is None:
        try:
            options.range_name = range_from_signoff(os.environ.get("SIGNOFF_RANGE", "1"))
        except ValueError as error:
            parser.error(str(error))
    try:
        if options.bench == "ramp":
            ramp()
        else:
            (sweep if options.bench == "sweep" else supply)(options.range_name)
    except (convert.ConversionError, measure.MeasureError, trim.TrimError) as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
