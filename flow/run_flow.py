#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "limos_logic"
PLATFORM = "ihp-sg13g2"
THREADS = 2

# IHP's extraction rules are nominal: capacitance is spread as the kit's other rule sets are
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}

# A slack this large is the timer's infinity: nothing was constrained
SLACK_LIMIT_NS = 1e6


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def parse_route_violations(text):
    """Violations after the detailed router's last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", text, re.M)
    if not counts:
        raise FlowError("route log: no 'Number of violations' line from the detailed router")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("route log: the detailed router did not complete")
    last = counts[-1]
    if not last.isdigit():
        raise FlowError(f"route log: violation count '{last}' is not an integer")
    return int(last)


def parse_sta(text, corner):
    """The figures of one corner's timing log: setup_slack_ns, hold_slack_ns, cells, core_area_um2."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("LIMOS_FIGURE"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise FlowError(f"{corner} timing log: garbled line '{line}'")
        name, value = fields[1], fields[2]
        if name in figures:
            raise FlowError(f"{corner} timing log: {name} given twice")
        figures[name] = number(value, f"{corner} timing log, {name}")
    for name in ("setup_slack_ns", "hold_slack_ns", "cells", "core_area_um2"):
        if name not in figures:
            raise FlowError(f"{corner} timing log: no {name}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) >= SLACK_LIMIT_NS:
            raise FlowError(f"{corner} timing log: {name} {figures[name]:g} means no constrained path")
    if figures["cells"] <= 0 or figures["cells"] != int(figures["cells"]):
        raise FlowError(f"{corner} timing log: cell count {figures['cells']:g} is not a positive integer")
    if figures["core_area_um2"] <= 0:
        raise FlowError(f"{corner} timing log: core area {figures['core_area_um2']:g} is not positive")
    figures["cells"] = int(figures["cells"])
    return figures


def worst(by_corner, name):
    """The least of a figure over the corners."""
    if not by_corner:
        raise FlowError(f"no corner gave {name}")
    return min(figures[name] for figures in by_corner.values())


def scale_spef(text, scale):
    """The parasitics with every capacitance scaled, through the unit line."""
    unit = re.search(r"^\*C_UNIT\s+1\s+PF\s*$", text, re.M)
    if not unit or "*D_NET" not in text:
        raise FlowError("6_final.spef: no '*C_UNIT 1 PF' line or no routed net")
    return text[:unit.start()] + f"*C_UNIT {scale:g} PF" + text[unit.end():]


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def run(command, log, cwd, env=None):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{Path(command[0]).name} exited with {done.returncode}; see {log}")


def read(path, what):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{what} is missing: {path}")
    return path.read_text(errors="replace")


def need(path, what):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{what} is missing: {path}")
    return path


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = work.resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set to the OpenROAD flow's folder")
    platform = flow_home / "platforms" / PLATFORM
    openroad, yosys = tool("openroad"), tool("yosys")
    tool("make")

    # Each run starts from nothing
    work.mkdir(parents=True, exist_ok=True)
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / part / PLATFORM / DESIGN, ignore_errors=True)
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}", f"OPENROAD_EXE={openroad}", f"YOSYS_EXE={yosys}",
            "FLOW_VARIANT=base", "finish"]
    print(f"run_flow: the stock flow in {work}, log flow.log", file=sys.stderr, flush=True)
    # A calling make's variables would reach the flow's through MAKEFLAGS
    clean = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    run(make, work / "flow.log", work, clean)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    violations = parse_route_violations(read(logs / "5_2_route.log", "detailed route log"))
    odb = need(results / "6_final.odb", "routed database")
    spef = read(results / "6_final.spef", "extracted parasitics")

    by_corner = {}
    for corner, (lib, scale) in CORNERS.items():
        corner_spef = work / f"sta_{corner}.spef"
        corner_spef.write_text(scale_spef(spef, scale))
        env = dict(os.environ, LIMOS_LIB=str(platform / "lib" / lib), LIMOS_ODB=str(odb),
                   LIMOS_SPEF=str(corner_spef), LIMOS_SDC=str(FLOW / "constraint.sdc"))
        log = work / f"sta_{corner}.log"
        run([openroad, "-exit", "-no_init", "-threads", str(THREADS), str(FLOW / "sta.tcl")], log, work, env)
        by_corner[corner] = parse_sta(read(log, f"{corner} timing log"), corner)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(by_corner, 'setup_slack_ns'):.4f}")
    print(f"hold_slack_ns = {worst(by_corner, 'hold_slack_ns'):.4f}")
    print(f"cells = {by_corner['slow']['cells']}")
    print(f"core_area_um2 = {by_corner['slow']['core_area_um2']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"run_flow: {error}")
