"""Writes the 20,000-bit stream files of the production test cases and their index, INDEX.txt.

Healthy cases come from the real-number model of the map at each corner, comparator offset and map
offset. Failing cases come from the model with the slope code forced to 0, and from the typical
nominal case with one stream broken. Two cases stretch one run to the edge of the longest-run
window and one bit past it, so a run counter that is off by one fails one of them.
"""
import argparse
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import test_windows  # noqa: E402
from test_windows import BITS, StreamError  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COMP_OFFSETS = (-5, 0, 5)
MAP_OFFSETS = (-2, 0, 2)
REFERENCE = "tt_comp+0_map+0"
MODEL_SOURCES = ("model/kimzo_map.sv", "model/kimzo_map_streams.sv")
BUILD = ROOT / "build/model_streams"


def model_cases():
    cases = []
    for corner in CORNERS:
        for comp in COMP_OFFSETS:
            for offset in MAP_OFFSETS:
                cases.append((f"{corner}_comp{comp:+d}_map{offset:+d}", "pass", corner,
                              {"comp_offset_pct": comp, "map_offset_pct": offset}))
    for corner in CORNERS:
        for offset in MAP_OFFSETS:
            cases.append((f"{corner}_force0_map{offset:+d}", "fail", corner,
                          {"force_code": 0, "map_offset_pct": offset}))
    return cases


def build_model():
    for source in MODEL_SOURCES:
        if not (ROOT / source).is_file():
            sys.exit(f"make_streams: {source} is missing")
    BUILD.mkdir(parents=True, exist_ok=True)
    program = BUILD / "kimzo_map_streams.vvp"
    command = ["iverilog", "-g2012", "-o", str(program), *MODEL_SOURCES]
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        sys.exit("make_streams: iverilog could not build the model")
    return ["vvp", "-n", str(program)]


def run_model(runner, params, path, settings):
    arguments = [f"+params={params}", f"+out={path}", f"+bits={BITS}"]
    arguments += [f"+{name}={value}" for name, value in settings.items()]
    result = subprocess.run(runner + arguments, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"make_streams: the model failed on {path.name} (exit {result.returncode})\n"
                 f"{result.stdout}{result.stderr}")
    return test_windows.read_stream(path)


def stretch_run(bits, length):
    """Turns the first run of ones after the middle into a run of exactly length ones."""
    start = next(k for k in range(BITS // 2, BITS - length - 1)
                 if bits[k - 1] == 0 and bits[k] == 1)
    stretched = list(bits)
    stretched[start:start + length] = [1] * length
    stretched[start + length] = 0
    return stretched


def derived_cases(reference, limits):
    dout1, dout2, dout3 = reference
    run_max = limits["RUN_MAX"]
    return [
        ("dout1_stuck_low", "fail", "dout1 held at 0", ([0] * BITS, dout2, dout3)),
        ("dout3_stuck_high", "fail", "dout3 held at 1", (dout1, dout2, [1] * BITS)),
        ("dout2_alternating", "fail", "dout2 alternating from 0",
         (dout1, [k % 2 for k in range(BITS)], dout3)),
        ("dout2_equals_dout1", "fail", "dout2 copied from dout1", (dout1, list(dout1), dout3)),
        ("dout1_run_at_max", "pass", f"one run of dout1 stretched to {run_max} ones",
         (stretch_run(dout1, run_max), dout2, dout3)),
        ("dout1_run_above_max", "fail", f"one run of dout1 stretched to {run_max + 1} ones",
         (stretch_run(dout1, run_max + 1), dout2, dout3)),
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", type=Path, default=ROOT / "tests/cases",
                        help="folder of model_params_CORNER.txt")
    parser.add_argument("--out", type=Path, default=ROOT / "tests/cases/streams")
    parser.add_argument("--runner", help="command that takes the model's plusargs in place of "
                        "the compiled model")
    args = parser.parse_args()

    for corner in CORNERS:
        if not (args.params / f"model_params_{corner}.txt").is_file():
            sys.exit(f"make_streams: {args.params / f'model_params_{corner}.txt'} is missing")
    if args.runner:
        runner = shlex.split(args.runner)
        made_by = f"{args.runner}, a stand-in for the model"
    else:
        runner = build_model()
        made_by = "iverilog and vvp on " + " and ".join(MODEL_SOURCES)

    # stale files of earlier cases go first
    args.out.mkdir(parents=True, exist_ok=True)
    for old in args.out.glob("*.txt"):
        old.unlink()

    # model cases
    rows = []
    counts = {}
    streams = {}
    for name, verdict, corner, settings in model_cases():
        path = args.out / f"{name}.txt"
        params = (args.params / f"model_params_{corner}.txt").resolve()
        try:
            streams[name] = run_model(runner, params, path, settings)
        except StreamError as error:
            sys.exit(f"make_streams: the model wrote a bad stream: {error}")
        counts[name] = test_windows.case_counts(streams[name])
        text = " ".join(f"{key}={value}" for key, value in settings.items())
        rows.append((name, verdict, "model", f"corner={corner} {text}"))
    limits = test_windows.windows([counts[row[0]] for row in rows if row[1] == "pass"])

    # cases broken from the typical nominal streams
    for name, verdict, what, broken in derived_cases(streams[REFERENCE], limits):
        test_windows.write_stream(args.out / f"{name}.txt", broken)
        counts[name] = test_windows.case_counts(broken)
        rows.append((name, verdict, "derived", f"{REFERENCE} with {what}"))
    for name, wanted in (("dout1_run_at_max", []), ("dout1_run_above_max", ["dout1.longest_run"])):
        if test_windows.misses(counts[name], limits) != wanted:
            sys.exit(f"make_streams: {name} misses {test_windows.misses(counts[name], limits)}, "
                     f"not only {wanted or 'nothing'}")

    # index, with the windows that each case misses
    lines = [f"# generated by tests/cases/make_streams.py, which wrote every stream file listed "
             f"here with {made_by}",
             "# name verdict origin file settings; misses are the windows of "
             "scripts/test_windows.py that the case falls outside"]
    for name, verdict, origin, settings in rows:
        missed = test_windows.misses(counts[name], limits)
        note = f"misses {','.join(missed)}" if missed else "misses none"
        lines.append(f"{name} {verdict} {origin} {name}.txt {settings}; {note}")
        print(f"{name}: {verdict}, {note}")
    (args.out / "INDEX.txt").write_text("\n".join(lines) + "\n")
    print(f"make_streams: {len(rows)} stream files and INDEX.txt in {args.out}")


if __name__ == "__main__":
    main()
