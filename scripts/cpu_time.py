"""Run a command and print the processor time that it and every process it waited for used.

The sum is user plus system time from getrusage(RUSAGE_CHILDREN), which counts each ngspice,
Magic, Netgen and KLayout run once its parent has waited for it. The seconds of each check in
the sign-off reports (wall time, not processor time) are printed beside it.
"""
import json
import resource
import subprocess
import sys
import time
from pathlib import Path


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: cpu_time.py COMMAND [ARGUMENT ...]")
    start = time.monotonic()
    code = subprocess.call(sys.argv[1:])
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"cpu: {cpu / 60:.1f} CPU-minutes (user {usage.ru_utime / 60:.1f}, "
          f"system {usage.ru_stime / 60:.1f}) in {wall / 60:.1f} minutes of wall time")
    for report in sorted(Path("build/signoff").glob("*/report.json")):
        try:
            checks = json.loads(report.read_text())["checks"]
            seconds = sum(check["seconds"] for check in checks.values())
        except (OSError, ValueError, KeyError, TypeError) as error:
            print(f"cpu: {report} has no check times ({error})")
            code = code or 1
            continue
        print(f"cpu: {report.parent.name}: checks took {seconds / 60:.1f} minutes of wall time")
    return code


if __name__ == "__main__":
    sys.exit(main())
