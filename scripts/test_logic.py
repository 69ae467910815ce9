"""Builds and runs the bench of kimzo_test in Verilator and its reset test in Icarus, from scratch.

Prints a "miss:" line for each failed check of the bench, then "failures = N" and
"unknown_outputs = N". Exits non-zero without figures when a tool, a source or a case file is
missing or garbled, when a build or a run fails, or when a bench prints a line it cannot parse.
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import test_windows  # noqa: E402

BUILD = ROOT / "build/test_logic"
RTL = "rtl/kimzo_test.sv"
BENCH = "tests/logic/tb_kimzo_test.sv"
RESET_BENCH = "tests/logic/tb_kimzo_test_reset.sv"
TOOLS = ("verilator", "iverilog", "vvp")

CASE = re.compile(r"case (\S+) pass ([01]) expected ([01])$")
MISS = re.compile(r"miss: (\S+) .+$")
FIGURE = re.compile(r"(\w+) = (\d+)$")
UNKNOWN = re.compile(r"unknown: .+$")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)$")


def fail(message):
    sys.exit(f"test_logic: {message}")


def run(command, log):
    """Runs a command in the project root with its output in a log; returns the output."""
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        fail(f"{Path(command[0]).name} exited with {result.returncode}, see {log}\n{tail}")
    return result.stdout


def parse_bench(output, names):
    misses = []
    seen = []
    figures = {}
    for line in output.splitlines():
        # verilator's own report lines start with "- "
        if line.startswith("- "):
            continue
        if match := CASE.match(line):
            seen.append(match.group(1))
        elif MISS.match(line):
            misses.append(line)
        elif (match := FIGURE.match(line)) and match.group(1) in ("cases", "failures"):
            figures[match.group(1)] = int(match.group(2))
        else:
            fail(f"unparsed line from the bench: {line!r}")
    if set(figures) != {"cases", "failures"}:
        fail("the bench printed no cases or failures figure")
    if seen != names or figures["cases"] != len(names):
        fail(f"the bench ran {figures['cases']} cases, not the {len(names)} of the index")
    if figures["failures"] != len(misses):
        fail(f"the bench counted {figures['failures']} failures but printed {len(misses)}")
    return misses


def parse_reset(output):
    figures = {}
    unknown = []
    for line in output.splitlines():
        if UNKNOWN.match(line):
            unknown.append(line)
        elif (match := FIGURE.match(line)) and match.group(1) in ("checks", "unknown_outputs"):
            figures[match.group(1)] = int(match.group(2))
        elif not FINISH.match(line):
            fail(f"unparsed line from the reset test: {line!r}")
    if set(figures) != {"checks", "unknown_outputs"} or figures["checks"] == 0:
        fail("the reset test printed no checks or unknown_outputs figure")
    if figures["unknown_outputs"] != len(unknown):
        fail(f"the reset test counted {figures['unknown_outputs']} unknown outputs but printed "
             f"{len(unknown)}")
    return unknown


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--index", type=Path, default=test_windows.INDEX)
    args = parser.parse_args()

    for tool in TOOLS:
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    for source in (RTL, BENCH, RESET_BENCH):
        if not (ROOT / source).is_file():
            fail(f"{source} is missing")

    # every case file must read, and the windows must be those of the streams
    try:
        cases, _, _, text = test_windows.index_windows(args.index)
    except test_windows.StreamError as error:
        fail(str(error))
    if not test_windows.HEADER.is_file() or test_windows.HEADER.read_text() != text:
        fail(f"{test_windows.HEADER.relative_to(ROOT)} does not hold the windows of the case "
             "streams; run scripts/test_windows.py")

    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    case_list = BUILD / "cases.txt"
    case_list.write_text("".join(f"{case.name} {case.verdict} {case.path.resolve()}\n"
                                 for case in cases))

    # self-checking bench, one thread
    run(["verilator", "--binary", "-Wall", "-j", "1", "-Irtl", "--top-module", "tb_kimzo_test",
         "-Mdir", str(BUILD / "verilator"), RTL, BENCH], BUILD / "verilator.log")
    output = run([str(BUILD / "verilator/Vtb_kimzo_test"), f"+cases={case_list}"],
                 BUILD / "bench.log")
    misses = parse_bench(output, [case.name for case in cases])

    # reset test
    program = BUILD / "reset.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Irtl", "-o", str(program), RTL, RESET_BENCH],
        BUILD / "iverilog.log")
    unknown = parse_reset(run(["vvp", "-n", str(program)], BUILD / "reset.log"))

    for line in unknown:
        print(line, file=sys.stderr)
    for line in misses:
        print(line)
    print(f"failures = {len(misses)}")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    main()
