"""Datasheet plots: the ramp release with VTOP, and the sensor over temperature at every corner.

Each plot runs its bench through `signoff sim` in build/plots/ and writes a small PNG to docs/.
"""

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from limos import measure  # noqa: E402

CONFIG = "signoff/limos.toml"
CORNERS = ("typ", "slow", "fast", "ff_wcs", "ss_bcs")
OUT = ROOT / "build" / "plots"
DOCS = ROOT / "docs"


def simulate(bench, corner):
    folder = OUT / f"{bench}_{corner}"
    # the nominal run alone: rows with mismatch samples would add a run folder a sample
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                           "--out", str(folder.relative_to(ROOT))],
                          cwd=ROOT, capture_output=True, text=True)
    # a missed row makes signoff sim exit non-zero; the plot needs only the bench's own run
    printed = any(line.startswith(f"{bench} {corner}:") for line in done.stdout.splitlines())
    runs = sorted((folder / "spec" / bench).glob(f"{corner}*"))
    if not printed or len(runs) != 1:
        raise SystemExit(f"plots: signoff sim {bench} at {corner} failed:\n{done.stdout}{done.stderr}")
    return runs[0]


def release(corner):
    run = simulate("release", corner)
    time, waves = measure.read_wrdata(run / "release.txt", ["vtop", "bot", "vramp", "rst_hv"])
    time = time * 1e6
    before = waves["vtop"][time <= 1.99][-1]
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    top.plot(time, 1e3 * (waves["vtop"] - before))
    top.set_ylim(-2, 2)
    top.set_ylabel("VTOP shift (mV)")
    middle.plot(time, waves["vramp"], label="VRAMP")
    middle.plot(time, waves["bot"], label="BOT (pedestal)")
    middle.set_ylabel("V")
    middle.legend(loc="upper left")
    bottom.plot(time, waves["rst_hv"])
    bottom.set_ylabel("RST_HV (V)")
    bottom.set_xlabel("time (us)")
    figure.suptitle(f"Ramp release, fast range, every trim unit on, {corner} corner (core and comparator extracted, other blocks schematic)")
    figure.tight_layout()
    path = DOCS / "release.png"
    figure.savefig(path, dpi=80)
    return path


def sensor():
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.8))
    for corner in CORNERS:
        run = simulate("sensor", corner)
        temp, waves = measure.read_wrdata(run / "sensor.txt", ["vsense", "bot", "iramp", "istack"])
        left.plot(temp, waves["vsense"], label=corner)
        code = (waves["vsense"] - waves["bot"]) / waves["iramp"]
        slope, intercept = measure.fit_line(temp, code)
        right.plot(temp, (code - (slope * temp + intercept)) / slope, label=corner)
    left.set_xlabel("temperature (C)")
    left.set_ylabel("VSENSE (V)")
    left.legend()
    right.set_xlabel("temperature (C)")
    right.set_ylabel("code deviation from its line (C)")
    figure.suptitle("Sensor and code curvature, (VSENSE - VPED) / I, at every corner (core and comparator extracted, other blocks schematic)")
    figure.tight_layout()
    path = DOCS / "sensor.png"
    figure.savefig(path, dpi=80)
    return path


def main():
    parser = argparse.ArgumentParser(prog="python3 scripts/plots.py")
    parser.add_argument("--corner", choices=CORNERS, default="typ", help="corner of the release plot")
    options = parser.parse_args()
    for path in (release(options.corner), sensor()):
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
