"""The trimmed sweep at a corner that the locked corners do not hold: transistors of one process with
passives of another. Run by hand (make crossing), outside CI; its result is recorded in the design notes."""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from limos import bench, convert, measure, trim  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
PROCESSES = ("tt", "ss", "ff")
PASSIVES = ("typ", "wcs", "bcs")
# the leaf cells and simulator options of the sign-off configuration, so that the two stay the same
CONFIG = tomllib.loads((ROOT / "signoff" / "limos.toml").read_text())
LEAVES = CONFIG["library"]["cells"]
OPTIONS = CONFIG["spice"]["options"]


def header(process, passives, vdd, vddd, temp):
    folder = MODELS / "models"
    diode = process if process in ("ss", "ff") else "tt"
    lines = [f".lib {folder}/cornerMOSlv.lib mos_{process}", f".lib {folder}/cornerMOShv.lib mos_{process}",
             f".lib {folder}/cornerRES.lib res_{passives}", f".lib {folder}/cornerCAP.lib cap_{passives}",
             f".lib {folder}/cornerDIO.lib dio_{diode}", f".option seed=1 {OPTIONS}",
             f".temp {temp:g}", f".param vdd={vdd:g}", f".param vddd={vddd:g}"]
    return "\n".join(lines) + "\n"


def netlist():
    """The xschem netlists of the leaves, with their .subckt lines restored."""
    parts = []
    for leaf in LEAVES:
        path = ROOT / "build" / "xschem" / f"{leaf}.spice"
        if not path.is_file():
            raise SystemExit(f"crossing: {path} is missing; run make netlists first")
        text = re.sub(r"(?m)^\*\*\.(subckt|ends)", r".\1", path.read_text())
        parts.append(re.sub(r"(?m)^\.end\s*$", "", text))
    return "\n".join(parts)


def main():
    parser = argparse.ArgumentParser(prog="python3 scripts/crossing.py")
    parser.add_argument("--process", choices=PROCESSES, default="ff")
    parser.add_argument("--passives", choices=PASSIVES, default="wcs")
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--range", dest="range_name", choices=("fast", "fine"), default="fast")
    options = parser.parse_args()
    if not MODELS.is_dir():
        raise SystemExit(f"crossing: the kit's ngspice models are not at {MODELS}")
    folder = ROOT / "build" / "crossing" / f"{options.process}_{options.passives}_{options.vdd:g}V"
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(options.process, options.passives, options.vdd, 1.2, 27))
    (folder / "cells.spice").write_text(netlist())
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    (folder / "spice" / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]) + "\n")
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SPICE_USERINIT_DIR=str(folder / "spice"))
    print(f"crossing: {options.process} transistors, {options.passives} passives, {options.vdd:g} V, {options.range_name} range")
    try:
        bench.sweep(options.range_name)
    except (convert.ConversionError, measure.MeasureError, trim.TrimError) as error:
        raise SystemExit(f"crossing: {error}") from None


if __name__ == "__main__":
    main()
