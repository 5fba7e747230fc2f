#!/usr/bin/env python3
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "arrow_taper_logic"
FLOW_TIMEOUT_S = 17 * 60
TOOL_TIMEOUT_S = 5 * 60

# liberty and the rc scale of each corner, about 11% from nominal rc
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

# the platform's tracks miss the cell grid, which makes pin access slow
MAKE_TRACKS_TCL = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE_TCL = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# check_drc must run before any timing update: after extraction and a slack
# query in the same session it reported 1015 markers on a layout it found clean
CHECKS_TCL = """\
read_db $::env(FINAL_ODB)
drt::check_drc -output_file $::env(DRC_REPORT)
set block [ord::get_db_block]
set category [$block findMarkerCategory DRC]
if {$category == "NULL"} {
  puts "drc_markers = 0"
} else {
  puts "drc_markers = [$category getMarkerCount]"
}

puts "antenna_nets = [check_antennas -report_file $::env(ANTENNA_REPORT)]"

set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] == "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"
puts "design_routed = [design_is_routed]"
"""

STA_TCL = """\
read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set scale $::env(RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(SPEF)
read_spef $::env(SPEF)
report_parasitic_annotation -report_unannotated

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
puts "setup_slack = [sta::worst_slack -max]"
puts "hold_slack = [sta::worst_slack -min]"
"""


class FlowError(Exception):
    pass


def read_figures(text, names):
    """Return one float for each name, from lines 'name = number'."""
    figures = {}
    for name in names:
        pattern = re.compile(r"^" + re.escape(name) + r" = (\S+)\s*$", re.MULTILINE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise FlowError(f"{name}: {len(found)} lines found, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{name}: cannot read {found[0]!r}") from None
        # an unconstrained design gives an infinite slack
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name}: {found[0]} is not a measured value")
        figures[name] = value
    return figures


def count_drc_markers(path):
    """Count the markers in a detailed router report, refusing lines it cannot place."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no drc report")
    markers = 0
    boxes = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            markers += 1
        elif line.startswith("bbox = ") and " on Layer " in line:
            boxes += 1
        elif line.startswith(("srcs:", "comment:")):
            continue
        else:
            raise FlowError(f"{path}:{number}: cannot read {line!r}")
    if boxes != markers:
        raise FlowError(f"{path}: {markers} markers with {boxes} boxes")
    return markers


def refuse_warnings(text, source):
    """A timer warning, such as a port that the SDC names and the netlist lacks, voids the slack."""
    warnings = re.findall(r"^(?:Warning|\[WARNING).*$", text, re.MULTILINE)
    if warnings:
        raise FlowError(f"{source}: {warnings[0]}")


def worst_slacks(corners):
    """Worst setup and hold slack over the slow and fast corners."""
    missing = set(CORNERS) - set(corners)
    if missing:
        raise FlowError(f"no timing for corner {', '.join(sorted(missing))}")
    setup = min(corners[name]["setup_slack"] for name in CORNERS)
    hold = min(corners[name]["hold_slack"] for name in CORNERS)
    return setup, hold


def count_violations(checks, drc_report_markers):
    """Sum drc markers, antenna nets and unrouted nets after cross-checking them."""
    if checks["drc_markers"] != drc_report_markers:
        raise FlowError(
            f"drc report has {drc_report_markers} markers, the database "
            f"{checks['drc_markers']:.0f}"
        )
    routed = checks["design_routed"] == 1
    if routed != (checks["unrouted_nets"] == 0):
        raise FlowError("unrouted net count disagrees with design_is_routed")
    return int(checks["drc_markers"] + checks["antenna_nets"] + checks["unrouted_nets"])


def run_logged(command, log_path, timeout, env=None, cwd=None):
    with open(log_path, "w") as log:
        process = subprocess.Popen(
            command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=cwd,
            start_new_session=True,
        )
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log_path}")
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log_path}")
    return Path(log_path).read_text()


def openroad(script_name, script, log_name, env):
    script_path = BUILD / script_name
    script_path.write_text(script)
    command = ["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(script_path)]
    return run_logged(command, BUILD / log_name, TOOL_TIMEOUT_S, env=env)


def run_flow(env):
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    (BUILD / "make_tracks.tcl").write_text(MAKE_TRACKS_TCL)
    (BUILD / "fastroute.tcl").write_text(FASTROUTE_TCL)

    command = [
        "make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={BUILD}",
        "NUM_CORES=2",
        "finish",
    ]
    run_logged(command, BUILD / "flow.log", FLOW_TIMEOUT_S, env=env, cwd=BUILD)

    results = BUILD / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file() or (results / name).stat().st_size == 0:
            raise FlowError(f"the flow left no {name}")
    return results


def main():
    start = time.monotonic()
    env = dict(os.environ, TMPDIR="/tmp")
    if not env.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    platform_dir = Path(env["FLOW_HOME"]) / "platforms" / PLATFORM

    results = run_flow(env)
    env["FINAL_ODB"] = str(results / "6_final.odb")

    # routing checks
    drc_report = BUILD / "final_drc.rpt"
    env["DRC_REPORT"] = str(drc_report)
    env["ANTENNA_REPORT"] = str(BUILD / "final_antenna.rpt")
    log = openroad("checks.tcl", CHECKS_TCL, "checks.log", env)
    checks = read_figures(log, ["drc_markers", "antenna_nets", "unrouted_nets", "design_routed"])
    violations = count_violations(checks, count_drc_markers(drc_report))

    # one corner loaded at a time
    corners = {}
    for name, (liberty, scale) in CORNERS.items():
        corner_env = dict(
            env,
            CORNER_LIB=str(platform_dir / "lib" / liberty),
            SDC=str(ROOT / "flow" / "constraint.sdc"),
            RCX_RULES=str(platform_dir / "rcx_patterns.rules"),
            RC_SCALE=str(scale),
            SPEF=str(BUILD / f"final_{name}.spef"),
        )
        log = openroad(f"sta_{name}.tcl", STA_TCL, f"sta_{name}.log", corner_env)
        refuse_warnings(log, f"sta_{name}.log")
        corners[name] = read_figures(log, ["setup_slack", "hold_slack"])
        print(f"{name}: setup {corners[name]['setup_slack']:.3f} ns, "
              f"hold {corners[name]['hold_slack']:.3f} ns")
    setup, hold = worst_slacks(corners)

    print(f"drc markers {checks['drc_markers']:.0f}, antenna nets "
          f"{checks['antenna_nets']:.0f}, unrouted nets {checks['unrouted_nets']:.0f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    print(f"wall time {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
