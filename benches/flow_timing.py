import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARIES = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
RCX_RULES = FLOW_HOME / "platforms" / "sky130hd" / "rcx_patterns.rules"

WORK = ROOT / "build" / "flow"
DATABASE = WORK / "results" / "sky130hd" / "veedaz_ctrl" / "base" / "6_final.odb"
ROUTE_METRICS = WORK / "logs" / "sky130hd" / "veedaz_ctrl" / "base" / "5_2_route.json"
SDC = ROOT / "flow" / "veedaz_ctrl.sdc"

# corner, Liberty, scale of the extracted R and C
CORNERS = (
    ("slow", "sky130_fd_sc_hd__ss_100C_1v60", 1.1),
    ("fast", "sky130_fd_sc_hd__ff_n40C_1v95", 0.9),
)

# Parasitics come from OpenRCX on the routed database, with the platform's
# rules, because they see the real wires and vias. The rules are nominal, so R
# and C are scaled up by 10 % at the slow corner and down at the fast one.
TIMING_TCL = """\
read_liberty $::env(VEEDAZ_LIBERTY)
read_db $::env(VEEDAZ_DATABASE)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(VEEDAZ_RCX_RULES)
set scale $::env(VEEDAZ_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(VEEDAZ_SPEF)

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# the SDC sets loads that the SPEF overrides only when read after it
read_spef $::env(VEEDAZ_SPEF)
set ::clock_tree_built 1
source $::env(VEEDAZ_SDC)
read_spef $::env(VEEDAZ_SPEF)
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class BenchError(Exception):
    pass


def sources():
    return [ROOT / "rtl" / "veedaz_ctrl.sv", *sorted((ROOT / "flow").iterdir())]


def check_fresh(path, inputs):
    """Fail unless path exists and is newer than every input."""
    if not path.is_file():
        raise BenchError(f"{path} is missing: run make flow")
    built = path.stat().st_mtime
    for source in inputs:
        if source.stat().st_mtime > built:
            raise BenchError(f"{path} is older than {source}: run make flow")


def read_slacks(text):
    """Return the worst setup and hold slack (ns) from report_worst_slack."""
    slacks = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        values = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"expected one line 'worst slack {side}', found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise BenchError(f"worst {name} slack is not a number: {values[0]}") from None
        # OpenSTA gives about 1e30 where no path was timed
        if not math.isfinite(value) or abs(value) > 1e6:
            raise BenchError(f"no {name} path was timed: {values[0]}")
        slacks[name] = value
    return slacks


def read_route_violations(text):
    """Return the detailed router's final violation count from its metrics."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise BenchError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise BenchError("route metrics are not a JSON object")
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise BenchError(f"route metrics lack {key}")
    count = metrics[key]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise BenchError(f"{key} is not a count: {count!r}")
    return count


def worst(by_corner):
    """Worst setup and hold slack over the corners."""
    if not by_corner:
        raise BenchError("no corner was timed")
    return {name: min(slacks[name] for slacks in by_corner.values())
            for name in ("setup", "hold")}


def time_corner(corner, liberty, scale, folder):
    script = folder / "timing.tcl"
    script.write_text(TIMING_TCL)
    environment = dict(
        os.environ,
        VEEDAZ_LIBERTY=str(LIBRARIES / f"{liberty}.lib"),
        VEEDAZ_DATABASE=str(DATABASE),
        VEEDAZ_RCX_RULES=str(RCX_RULES),
        VEEDAZ_RC_SCALE=str(scale),
        VEEDAZ_SPEF=str(folder / f"{corner}.spef"),
        VEEDAZ_SDC=str(SDC),
        OMP_WAIT_POLICY="passive",
    )
    run = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
        cwd=folder, env=environment, capture_output=True, text=True)
    (folder / f"timing_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"openroad failed at the {corner} corner:\n{run.stdout[-2000:]}{run.stderr}")
    return read_slacks(run.stdout)


def measure(folder):
    for path in (DATABASE, ROUTE_METRICS):
        check_fresh(path, sources())
    violations = read_route_violations(ROUTE_METRICS.read_text())
    by_corner = {corner: time_corner(corner, liberty, scale, folder)
                 for corner, liberty, scale in CORNERS}
    return violations, by_corner


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            folder.mkdir(parents=True, exist_ok=True)
            violations, by_corner = measure(folder)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                violations, by_corner = measure(pathlib.Path(scratch))
    except (BenchError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    worst_slacks = worst(by_corner)
    print(f"setup_slack_ns = {worst_slacks['setup']:.4f}")
    print(f"hold_slack_ns = {worst_slacks['hold']:.4f}")
    print(f"route_violations = {violations}")
    for corner, slacks in by_corner.items():
        print(f"setup_slack_{corner}_ns = {slacks['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks['hold']:.4f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time: {children.ru_utime + children.ru_stime:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
