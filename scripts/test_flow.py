"""Stock OpenROAD flow for kimzo_test on sky130hd, then its slack at each corner and its violations."""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/kimzo_test/config.mk"
SDC = ROOT / "flow/kimzo_test/constraint.sdc"
WORK = ROOT / "build/test_flow"
CHECKS = WORK / "checks"
RESULTS = WORK / "results/sky130hd/kimzo_test/base"
FLOW_TIME = WORK / "flow_time.txt"
SIGNOFF_SDC = Path("/opt/signoff/sdc.tcl")

LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
TOOLS = ["make", "yosys", "openroad"]
NUMBER = r"-?\d+(?:\.\d+)?"


class FlowError(Exception):
    pass


# report parsing

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: report missing")
    return path.read_text()


def parse_timing(text, path="timing report"):
    """Setup and hold slack, in ns, from a corner's summary report."""
    keys = {"corner", "liberty", "parasitics", "derate", "unannotated_drivers",
            "partially_unannotated_drivers", "electrical_violations"}
    found = {}
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line.strip())
        if match:
            side = "setup" if match[1] == "max" else "hold"
            if side in slack:
                raise FlowError(f"{path}:{number}: {side} slack given twice")
            slack[side] = float(match[2])
            continue
        key, _, value = line.partition(" ")
        if key not in keys or not value.strip():
            raise FlowError(f"{path}:{number}: unparsed line: {line!r}")
        if key in found:
            raise FlowError(f"{path}:{number}: {key} given twice")
        found[key] = value.strip()

    for side in ("setup", "hold"):
        if side not in slack:
            raise FlowError(f"{path}: no {side} slack (worst slack {'max' if side == 'setup' else 'min'})")
    missing = sorted(keys - set(found))
    if missing:
        raise FlowError(f"{path}: missing {', '.join(missing)}")

    derate = re.fullmatch(rf"early ({NUMBER}) late ({NUMBER})", found["derate"])
    if not derate or (float(derate[1]), float(derate[2])) != (DERATE_EARLY, DERATE_LATE):
        raise FlowError(f"{path}: derate is '{found['derate']}', not early {DERATE_EARLY} "
                        f"late {DERATE_LATE}")
    for key in sorted(keys - {"corner", "liberty", "parasitics", "derate"}):
        if not re.fullmatch(r"\d+", found[key]):
            raise FlowError(f"{path}: {key} is not a count: '{found[key]}'")
        if int(found[key]):
            raise FlowError(f"{path}: {found[key]} {key.replace('_', ' ')}, so the slack "
                            f"is not trusted")
    return slack


def parse_drc(text, path="DRC report"):
    """Violations in a detailed router DRC report; each one is three lines."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"{path}: {len(lines)} lines, not whole violations of three lines")
    patterns = [r"violation type: .+", r"srcs: .*",
                rf"bbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+"]
    for index, line in enumerate(lines):
        if not re.fullmatch(patterns[index % 3], line.strip()):
            raise FlowError(f"{path}: unparsed line: {line!r}")
    return len(lines) // 3


def parse_antennas(text, path="antenna report"):
    """Violating nets in a check_antennas report, which lists only those."""
    patterns = [
        r"Net: \S+",
        r"Pin: +\S+ \(\S+\)",
        r"Layer: \S+",
        rf"(Partial|Cumulative) area ratio: +{NUMBER}",
        rf"Required ratio: +{NUMBER} \((Gate|Side|Cumulative|Cumulative side) area\)( \(VIOLATED\))?",
    ]
    nets = 0
    violated = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if not any(re.fullmatch(pattern, line) for pattern in patterns):
            raise FlowError(f"{path}: unparsed line: {line!r}")
        if line.startswith("Net: "):
            if nets and not violated:
                raise FlowError(f"{path}: net {nets} is listed with no violated ratio")
            nets += 1
            violated = False
        elif line.endswith("(VIOLATED)"):
            if not nets:
                raise FlowError(f"{path}: a violated ratio before any net")
            violated = True
    if nets and not violated:
        raise FlowError(f"{path}: the last net is listed with no violated ratio")
    return nets


def parse_checks(text, path="checks report"):
    """Antenna and unrouted counts from the final database's check report."""
    found = {}
    unrouted = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(database|drc_report|antenna_report) (\S+)"
                             r"|(antenna_nets|unrouted_nets|routed) (\d+)"
                             r"|unrouted (\S+)", line.strip())
        if not match:
            raise FlowError(f"{path}:{number}: unparsed line: {line!r}")
        if match[5]:
            unrouted.append(match[5])
            continue
        key, value = (match[1], match[2]) if match[1] else (match[3], int(match[4]))
        if key in found:
            raise FlowError(f"{path}:{number}: {key} given twice")
        found[key] = value

    missing = sorted({"database", "drc_report", "antenna_report", "antenna_nets",
                      "unrouted_nets", "routed"} - set(found))
    if missing:
        raise FlowError(f"{path}: missing {', '.join(missing)}")
    if found["unrouted_nets"] != len(unrouted):
        raise FlowError(f"{path}: {found['unrouted_nets']} unrouted nets counted, "
                        f"{len(unrouted)} listed")
    if found["routed"] not in (0, 1) or bool(found["routed"]) == bool(unrouted):
        raise FlowError(f"{path}: design_is_routed says {found['routed']} with "
                        f"{len(unrouted)} unrouted nets")
    return found


def count_violations(checks_path):
    checks = parse_checks(read_report(checks_path), checks_path)
    # the reports are named relative to the summary
    antenna_path = Path(checks_path).parent / checks["antenna_report"]
    antennas = parse_antennas(read_report(antenna_path), antenna_path)
    if antennas != checks["antenna_nets"]:
        raise FlowError(f"{antenna_path}: lists {antennas} violating nets, "
                        f"check_antennas returned {checks['antenna_nets']}")
    drc_path = Path(checks_path).parent / checks["drc_report"]
    drc = parse_drc(read_report(drc_path), drc_path)
    return drc + antennas + checks["unrouted_nets"]


# tool runs

def tcl_word(value):
    text = str(value)
    if re.search(r"[\s{}\\\"\[\]$;]", text):
        raise FlowError(f"path not usable in Tcl as it stands: {text}")
    return text


def run(command, log, env=None):
    with open(log, "w") as file:
        result = subprocess.run(command, stdout=file, stderr=subprocess.STDOUT, env=env,
                                cwd=ROOT, stdin=subprocess.DEVNULL)
    if result.returncode:
        raise FlowError(f"{' '.join(map(str, command))} exited {result.returncode} (see {log})")


def openroad(script, name):
    path = CHECKS / f"{name}.tcl"
    path.write_text(script)
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", path],
        CHECKS / f"{name}.log")


def check_setup(rtl_dir):
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            raise FlowError(f"${name} is not set to a folder")
    needed = [CONFIG, SDC, SIGNOFF_SDC, Path(os.environ["FLOW_HOME"]) / "Makefile",
              rtl_dir / "kimzo_test.sv", *liberty_paths().values()]
    for path in needed:
        if not path.is_file():
            raise FlowError(f"{path} is missing")


def liberty_paths():
    folder = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    return {corner: folder / name for corner, name in LIBERTY.items()}


def run_flow(rtl_dir):
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", "FLOW_VARIANT=base", "NUM_CORES=1",
               f"KIMZO_RTL_DIR={rtl_dir}", "finish"]

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    run(command, WORK / "flow.log", env)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    for name in ("6_final.odb", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise FlowError(f"the flow ended without {RESULTS / name}")
    FLOW_TIME.write_text(f"rtl {rtl_dir}\ncpu_s {cpu:.1f}\nwall_s {wall:.1f}\n")
    return cpu, wall


def time_corner(corner, liberty):
    odb, spef = RESULTS / "6_final.odb", RESULTS / "6_final.spef"
    report, paths = CHECKS / f"timing_{corner}.rpt", CHECKS / f"timing_{corner}_paths.rpt"
    for path in (report, paths):
        path.unlink(missing_ok=True)
    script = f"""\
read_liberty {tcl_word(liberty)}
read_db {tcl_word(odb)}
read_spef {tcl_word(spef)}

# constraints as built: port delays follow the tree
set ::clock_tree_built 1
source {tcl_word(SDC)}
set_timing_derate -early {DERATE_EARLY}
set_timing_derate -late {DERATE_LATE}

# a set_load after the SPEF is timed wrongly until the SPEF is read again
read_spef {tcl_word(spef)}

# drivers left without parasitics, apart from those that drive nothing
sta::with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
set unannotated 0
set partial -1
foreach line [split $annotation "\\n"] {{
    if {{[regexp {{^Found (\\d+) partially unannotated drivers}} $line -> count]}} {{
        set partial $count
    }} elseif {{[regexp {{^ (\\S+)$}} $line -> name]}} {{
        set pin [sta::find_pin $name]
        if {{$pin eq "NULL"}} {{ error "no pin $name" }}
        set net [$pin net]
        if {{$net eq "NULL"}} continue
        set pins [llength [get_pins -quiet -of_objects $net]]
        set ports [llength [get_ports -quiet -of_objects $net]]
        if {{$pins + $ports > 1}} {{ incr unannotated }}
    }}
}}
if {{$partial < 0}} {{ error "report_parasitic_annotation gave no partial count" }}

# slew, capacitance and fanout beyond their limits
sta::with_output_to_variable electrical {{
    report_check_types -max_slew -max_capacitance -max_fanout -violators
}}

set file [open {tcl_word(report)} w]
puts $file "corner {corner}"
puts $file "liberty [file tail {tcl_word(liberty)}]"
puts $file "parasitics [file tail {tcl_word(spef)}]"
puts $file "derate early {DERATE_EARLY} late {DERATE_LATE}"
puts $file "unannotated_drivers $unannotated"
puts $file "partially_unannotated_drivers $partial"
puts $file "electrical_violations [regexp -all {{VIOLATED}} $electrical]"
close $file

report_worst_slack -max -digits 4 >> {tcl_word(report)}
report_worst_slack -min -digits 4 >> {tcl_word(report)}
report_checks -path_delay max -format full_clock_expanded -digits 4 > {tcl_word(paths)}
report_checks -path_delay min -format full_clock_expanded -digits 4 >> {tcl_word(paths)}
report_check_types -max_slew -max_capacitance -max_fanout -violators >> {tcl_word(paths)}
"""
    openroad(script, f"timing_{corner}")
    slack = parse_timing(read_report(report), report)
    return min(slack["setup"], slack["hold"])


def check_final():
    odb = RESULTS / "6_final.odb"
    report = CHECKS / "final_checks.rpt"
    drc, antennas = CHECKS / "final_drc.rpt", CHECKS / "final_antennas.rpt"
    for path in (report, drc, antennas):
        path.unlink(missing_ok=True)
    script = f"""\
read_db {tcl_word(odb)}

drt::check_drc -output_file {tcl_word(drc)}
set antenna_nets [check_antennas -report_file {tcl_word(antennas)}]

# signal nets with two pins or more and no wire
set unrouted {{}}
foreach net [[ord::get_db_block] getNets] {{
    if {{[$net isSpecial] || [$net getSigType] in {{POWER GROUND}}}} continue
    if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
    if {{[$net getWire] eq "NULL"}} {{ lappend unrouted [$net getName] }}
}}

set file [open {tcl_word(report)} w]
puts $file "database [file tail {tcl_word(odb)}]"
puts $file "drc_report {drc.name}"
puts $file "antenna_report {antennas.name}"
puts $file "antenna_nets $antenna_nets"
puts $file "unrouted_nets [llength $unrouted]"
foreach name $unrouted {{ puts $file "unrouted $name" }}
puts $file "routed [design_is_routed]"
close $file
"""
    openroad(script, "final_checks")
    return count_violations(report)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl-dir", type=Path, default=ROOT / "rtl",
                        help="folder with kimzo_test.sv and its include file (default: rtl)")
    parser.add_argument("--reuse", action="store_true",
                        help="time and check the database of the last whole run again, "
                             "without running the flow")
    args = parser.parse_args()
    rtl_dir = args.rtl_dir.resolve()

    try:
        check_setup(rtl_dir)
        if args.reuse:
            if not FLOW_TIME.is_file():
                raise FlowError(f"{FLOW_TIME} is missing, so no whole run can be reused")
            print(f"test_flow: reusing the run recorded in {FLOW_TIME}", file=sys.stderr)
        else:
            cpu, wall = run_flow(rtl_dir)
            print(f"test_flow: the flow took {cpu:.1f} s of CPU time and {wall:.1f} s of "
                  f"wall time", file=sys.stderr)

        CHECKS.mkdir(parents=True, exist_ok=True)
        slack = {corner: time_corner(corner, path) for corner, path in liberty_paths().items()}
        violations = check_final()
    except FlowError as error:
        print(f"test_flow: {error}", file=sys.stderr)
        return 1

    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
