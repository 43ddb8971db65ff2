#!/usr/bin/env python3
# Encoder routed flow

import json
import math
import os
import re
import shutil
import subprocess
import sys
from decimal import ROUND_FLOOR, Decimal
from pathlib import Path

ROOT = Path.cwd()
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
THREADS = 2
RESULTS = WORK / "results" / PLATFORM / "encoder" / "base"
LOGS = WORK / "logs" / PLATFORM / "encoder" / "base"
REPORTS = WORK / "reports" / PLATFORM / "encoder" / "base"
OPENROAD = FLOW_HOME.parent / "tools" / "install" / "OpenROAD" / "bin" / "openroad"
TYPICAL_LIB = FLOW_HOME / "platforms" / PLATFORM / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

# Typical power of the routed block
# Every comparator input is taken to change on half the cycles (random codes).
# A full-scale 26.5625 MHz sine gives about the same on the fine comparators and
# about half as much on C24, C40 and W. rst_n is held high.
POWER_TCL = """\
read_liberty {lib}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_power_activity -input -activity 0.5
set_power_activity -input_ports rst_n -activity 0
report_power -digits 4
"""


def fail(message):
    print(f"encoder_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, show=None):
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=WORK, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            out.write(line)
            if show and (found := show.match(line)):
                print(f"  {found.group(1)}", flush=True)
    if process.wait():
        print(Path(log).read_text()[-3000:], file=sys.stderr)
        fail(f"{command[0]} failed, see {log}")


def metric(stage, key):
    path = LOGS / f"{stage}.json"
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError):
        fail(f"{key} not found in {path}")
    if not isinstance(value, (int, float)) or not math.isfinite(value) or abs(value) > 1e9:
        fail(f"{key} in {path} is {value}")
    return value


def slack_ns(value):
    """The slack in ns, rounded down to the picosecond, with three decimals."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"slack {value!r} is not a number")

    # round from the decimal that the metric printed
    # Flooring the binary value would turn 1.013 into 1.012, so the shortest
    # decimal form is floored, and a zero loses its sign.
    floored = Decimal(repr(float(value))).quantize(Decimal("0.001"), rounding=ROUND_FLOOR)
    return f"{abs(floored) if floored == 0 else floored}"


def main():
    if not (ROOT / "flow" / "config.mk").is_file():
        fail("start in the project root")

    # Start clean
    print(f"cleaning {WORK.relative_to(ROOT)}", flush=True)
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Run the stock flow
    print(f"running OpenROAD-flow-scripts on {THREADS} threads", flush=True)
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"FLOW_HOME={FLOW_HOME}",
         f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={WORK}",
         f"NUM_CORES={THREADS}"],
        WORK / "flow.log", re.compile(r"Running \S+, stage (\S+)"))

    # Check the derate in the final constraints
    sdc = (RESULTS / "6_final.sdc").read_text()
    for side, factor in (("early", 0.95), ("late", 1.05)):
        if not re.search(rf"set_timing_derate -{side} {factor:.4f}", sdc):
            fail(f"6_final.sdc lacks the {side} derate")

    # Time the typical corner for power
    print("timing the typical corner for power", flush=True)
    (WORK / "power.tcl").write_text(POWER_TCL.format(lib=TYPICAL_LIB, results=RESULTS))
    openroad = str(OPENROAD) if OPENROAD.exists() else "openroad"
    run([openroad, "-no_init", "-exit", "-threads", "1", str(WORK / "power.tcl")], WORK / "power.log")
    number = r"([0-9.]+e[-+][0-9]+)"
    totals = re.findall(rf"^Total\s+{number}\s+{number}\s+{number}\s+{number}\s", (WORK / "power.log").read_text(), re.M)
    if len(totals) != 1 or float(totals[0][3]) <= 0:
        fail("no total power in power.log")
    power_mw = float(totals[0][3]) * 1e3

    # Count routing violations in the metric and the last DRC report
    try:
        listed = (REPORTS / "5_route_drc.rpt").read_text().count("violation type")
    except OSError:
        fail("no 5_route_drc.rpt")
    violations = max(metric("5_2_route", "detailedroute__route__drc_errors"), listed)

    # Print the figures
    # Slack is the flow's worst over both corners after extraction, rounded down
    # to the picosecond so that no negative slack prints as zero. The area is the
    # standard-cell area inside the core, without fill cells.
    die = metric("6_report", "finish__design__die__area")
    cells = metric("6_report", "finish__design__instance__count__stdcell")
    print(f"die {die:.0f} um2, {cells:.0f} cells", flush=True)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {slack_ns(metric('6_report', 'finish__timing__setup__ws'))}")
    print(f"hold_slack_ns = {slack_ns(metric('6_report', 'finish__timing__hold__ws'))}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"area_um2 = {metric('6_report', 'finish__design__instance__area__stdcell'):.1f}")


if __name__ == "__main__":
    main()
