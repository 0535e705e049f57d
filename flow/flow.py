#!/usr/bin/env python3
"""The sequencer through the kit's stock OpenROAD flow, and its figures.

Takes rtl/seq.sv through OpenROAD-flow-scripts ($FLOW_HOME, platform sky130hd, the
settings in flow/config.mk and flow/seq.sdc) into build/flow, then prints:

    route_violations     the detailed router's violations, counted in its report
                         (5_route_drc.rpt) and checked against its log's last count
    setup_slack_slow_ns  worst setup slack, ss_100C_1v60
    hold_slack_slow_ns   worst hold slack, ss_100C_1v60
    setup_slack_fast_ns  worst setup slack, ff_n40C_1v95
    hold_slack_fast_ns   worst hold slack, ff_n40C_1v95

The slack comes from OpenSTA on the routed design (the final netlist with the flow's
extracted SPEF), one corner's Liberty loaded at a time, with a 5 % derate (early 0.95,
late 1.05). A missing tool, a failed step, a missing report or an unread line ends the
run with exit status 1.
"""
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
STAGE = "sky130hd/seq/base"

STA_TCL = """\
read_liberty {lib}
read_verilog {netlist}
link_design seq
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
check_setup -verbose
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "seq_flow_endpoints [llength [sta::endpoints]]"
puts "seq_flow_setup_ns [worst_slack -max]"
puts "seq_flow_hold_ns [worst_slack -min]"
"""


class FlowError(Exception):
    pass


def count_route_violations(report, log):
    """Violations in the detailed router's report, checked against its log.

    report: text of 5_route_drc.rpt (one 'violation type:' line a violation);
    log: text of the routing step's log, whose last 'Number of violations = N' is the
    router's own count after its last iteration. Both must be present and agree.
    """
    if report is None:
        raise FlowError("the detailed router's report is missing")
    if log is None:
        raise FlowError("the detailed router's log is missing")
    found = len(re.findall(r"^\s*violation type:", report, re.M))
    # Any other non-blank line must belong to a violation's record.
    for line in report.splitlines():
        s = line.strip()
        if s and not re.match(r"(violation type:|srcs:|bbox\s*=)", s):
            raise FlowError("unread line in the router's report: %r" % s)
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the router's log gives no violation count")
    if int(counts[-1]) != found:
        raise FlowError("the router's log ends with %s violations, its report lists %d"
                        % (counts[-1], found))
    return found


def read_sta(text):
    """Worst setup and hold slack, ns, from the timing script's output."""
    values = {}
    for key in ("endpoints", "setup_ns", "hold_ns"):
        m = re.findall(r"^seq_flow_%s (\S+)\s*$" % key, text, re.M)
        if len(m) != 1:
            raise FlowError("timing output has %d '%s' lines" % (len(m), key))
        try:
            values[key] = float(m[0])
        except ValueError:
            raise FlowError("timing output: %s is %r" % (key, m[0]))
    if values["endpoints"] < 1:
        raise FlowError("no timing endpoint")
    for key in ("setup_ns", "hold_ns"):
        # OpenSTA gives an unconstrained design a huge slack (1e30): that is no pass.
        if not abs(values[key]) < 1e3:
            raise FlowError("%s is %g: no constrained path" % (key, values[key]))
    if re.search(r"unclocked|unconstrained|no clock|Warning|Error", text, re.I):
        raise FlowError("the timing run warns: "
                        + next(l for l in text.splitlines()
                               if re.search(r"unclocked|unconstrained|no clock|Warning|Error", l, re.I)))
    return values["setup_ns"], values["hold_ns"]


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError:
        return None


def run_flow():
    for tool in ("make", "yosys", "openroad", "sta", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError("tool missing: " + tool)
    for var in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(var):
            raise FlowError("%s is not set" % var)
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    cmd = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
           "DESIGN_CONFIG=" + os.path.join(ROOT, "flow", "config.mk"),
           "WORK_HOME=" + WORK, "NUM_CORES=2", "finish"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    with open(os.path.join(WORK, "flow.log"), "w") as log:
        rc = subprocess.call(cmd, cwd=WORK, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print("flow: stock flow took %.0f s of wall time and %.0f s of CPU"
          % (time.time() - start, cpu))
    if rc != 0:
        raise FlowError("the stock flow failed (exit %d): see build/flow/flow.log" % rc)


def time_corner(corner):
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/lib",
                       "sky130_fd_sc_hd__%s.lib" % CORNERS[corner])
    results = os.path.join(WORK, "results", STAGE)
    files = {"lib": lib, "netlist": os.path.join(results, "6_final.v"),
             "sdc": os.path.join(results, "6_final.sdc"),
             "spef": os.path.join(results, "6_final.spef")}
    for path in files.values():
        if not os.path.isfile(path):
            raise FlowError("missing: " + path)
    script = os.path.join(WORK, "sta_%s.tcl" % corner)
    with open(script, "w") as f:
        f.write(STA_TCL.format(**files))
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script],
                          capture_output=True, text=True, timeout=600)
    with open(os.path.join(WORK, "sta_%s.log" % corner), "w") as f:
        f.write(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise FlowError("sta failed at %s (exit %d)" % (corner, proc.returncode))
    return read_sta(proc.stdout + proc.stderr)


def main():
    failed = False
    try:
        run_flow()
    except FlowError as e:
        print("flow: " + str(e))
        return 1
    try:
        n = count_route_violations(
            read(os.path.join(WORK, "reports", STAGE, "5_route_drc.rpt")),
            read(os.path.join(WORK, "logs", STAGE, "5_2_route.log")))
        print("route_violations = %d" % n)
    except FlowError as e:
        print("flow: " + str(e))
        failed = True
    for corner in CORNERS:
        try:
            setup, hold = time_corner(corner)
            print("setup_slack_%s_ns = %.3f" % (corner, setup))
            print("hold_slack_%s_ns = %.3f" % (corner, hold))
        except (FlowError, subprocess.TimeoutExpired) as e:
            print("flow: %s corner: %s" % (corner, e))
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
