#!/usr/bin/env python3
# ==============================================================================
# flow.py  Stock OpenROAD flow and corner timing of the search logic
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HERE = ROOT / "flow"

DESIGN   = "niscal_search"
PLATFORM = "ihp-sg13g2"
VARIANT  = "base"

INPUTS = [HERE / "config.mk", HERE / "constraint.sdc", HERE / "make_tracks.tcl", HERE / "fastroute.tcl",
          HERE / "extract.tcl", HERE / "timing.tcl", ROOT / "rtl" / "niscal_search.sv"]

# Liberty and capacitance scale of each corner. The kit's extraction rules are
# nominal only, so the slow corner takes their capacitance times 1.12 and the
# fast corner times 0.88, as signoff does for this kit.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}
RULES = "IHP_rcx_patterns.rules"

# A slack this large means that no path was timed.
SLACK_BOUND_NS = 1000.0


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def last_count(text, tag, pattern, what):
    lines = [line for line in text.splitlines() if tag in line]
    if not lines:
        raise FlowError(f"no line gives {what}")
    match = re.fullmatch(pattern, lines[-1].strip())
    if not match:
        raise FlowError(f"unread line for {what}: {lines[-1].strip()}")
    return int(match.group(1))


def route_violations(text):
    """Violations left by the detailed router and antenna nets after its last pass."""
    drc = last_count(text, "DRT-0199", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                     "the detailed router's violations")
    antenna = last_count(text, "ANT-0002", r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                         "the antenna net violations")
    return drc + antenna


def corner_slacks(text, corner):
    """Setup and hold slack in ns from one timing session's log."""
    slacks = {}
    for check in ("setup", "hold"):
        lines = re.findall(rf"^flow_slack {re.escape(corner)} {check} (.*)$", text, re.M)
        if len(lines) != 1:
            raise FlowError(f"{corner}: {len(lines)} lines give the {check} slack, not one")
        try:
            value = float(lines[0])
        except ValueError:
            raise FlowError(f"{corner}: {check} slack '{lines[0].strip()}' is no number") from None
        if not math.isfinite(value) or abs(value) >= SLACK_BOUND_NS:
            raise FlowError(f"{corner}: {check} slack {lines[0].strip()} ns, so no path was timed")
        slacks[check] = value
    return slacks


def worst_slacks(by_corner):
    if not by_corner:
        raise FlowError("no corner was timed")
    return {check: min(slacks[check] for slacks in by_corner.values()) for check in ("setup", "hold")}


def scale_spef(text, factor):
    scaled, count = re.subn(r"^\*C_UNIT 1 PF$", f"*C_UNIT {factor} PF", text, count=1, flags=re.M)
    if count != 1 or "*D_NET" not in text:
        raise FlowError("the extracted SPEF has no routed net or no C_UNIT of 1 PF")
    return scaled


# ------------------------------------------------------------------------------
# Tool runs
# ------------------------------------------------------------------------------

def run(command, log, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-30:])
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}; see {log}\n{tail}")


def openroad(script, log, settings):
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], log, os.environ | settings)


def build_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    platform = Path(flow_home, "platforms", PLATFORM)

    # Fresh inputs
    folder = build_folder()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for source in INPUTS:
        if not source.is_file():
            raise FlowError(f"missing input {source}")
        shutil.copy(source, folder / source.name)

    # Stock flow
    work = folder / "work"
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={folder / 'config.mk'}", f"WORK_HOME={work}",
         f"FLOW_VARIANT={VARIANT}", "NUM_CORES=1", "finish"], folder / "make.log")
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    final = results / "6_final.odb"
    if not final.is_file():
        raise FlowError(f"the flow left no {final}")
    violations = route_violations(read_report(logs / "5_2_route.log"))

    # Parasitics
    nominal = folder / "nominal.spef"
    openroad(folder / "extract.tcl", folder / "extract.log",
             {"FLOW_ODB": str(final), "FLOW_RULES": str(platform / RULES), "FLOW_SPEF": str(nominal)})
    extracted = read_report(nominal)

    # Corner timing
    by_corner = {}
    for corner, (liberty, factor) in CORNERS.items():
        spef = folder / f"{corner}.spef"
        spef.write_text(scale_spef(extracted, factor))
        log = folder / f"timing_{corner}.log"
        openroad(folder / "timing.tcl", log,
                 {"FLOW_CORNER": corner, "FLOW_LIBERTY": str(platform / "lib" / liberty), "FLOW_ODB": str(final),
                  "FLOW_SPEF": str(spef), "FLOW_SDC": str(folder / "constraint.sdc")})
        by_corner[corner] = corner_slacks(read_report(log), corner)
    worst = worst_slacks(by_corner)

    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow.py: {error}", file=sys.stderr)
        sys.exit(1)
