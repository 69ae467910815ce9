"""Stream statistics of the model for the recorded attempts on the ones and transition rows."""
import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kimzomeas import model  # noqa: E402
from kimzomeas.waves import MeasureError  # noqa: E402

CORNERS = ("tt", "ss", "ff")
OFFSETS = (-5.0, 5.0)

# name, extra steering of the +a source over the -a sink, decisions per delivered bit
ATTEMPTS = (
    ("symmetric steering", 0.0, 1),
    ("+a source 5% stronger", 0.05, 1),
    ("symmetric, every second decision", 0.0, 2),
    ("+a source 5% stronger, every second decision", 0.05, 2),
    ("symmetric, every third decision", 0.0, 3),
)


def read_params(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: not a name and a value")
        params[fields[0]] = float(fields[1])
    return params


def streams(folder, params, offset, bits):
    path = folder / "params.txt"
    model.write_params(path, params)
    model.run(["vvp", "-n", "streams.vvp", f"+params={path}", "+out=streams.txt",
               f"+bits={bits}", f"+comp_offset_pct={offset}"], folder, "vvp")
    return model.read_streams(folder / "streams.txt", bits)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases"),
                        help="folder of model_params_CORNER.txt")
    args = parser.parse_args()

    with tempfile.TemporaryDirectory() as temporary:
        folder = Path(temporary)
        model.run(["iverilog", "-g2012", "-o", "streams.vvp", str(ROOT / "model" / "kimzo_map.sv"),
                   str(ROOT / "model" / "kimzo_map_streams.sv")], folder, "iverilog")
        print("| Attempt | Ones fraction | Transition fraction | Longest run |")
        print("|---|---|---|---|")
        for name, source_extra, step in ATTEMPTS:
            ones, transitions, runs = [], [], []
            for corner in CORNERS:
                params = read_params(Path(args.params) / f"model_params_{corner}.txt")
                sink = params["a_pos"]
                params["a_neg"] = sink * (1.0 + source_extra)
                for offset in OFFSETS:
                    for stream in streams(folder, params, offset, model.STREAM_BITS * step):
                        delivered = stream[::step]
                        ones.append(delivered.mean())
                        transitions.append(np.count_nonzero(np.diff(delivered)) / (len(delivered) - 1))
                        runs.append(model.longest_run(delivered))
            print(f"| {name} | {min(ones):.3f} to {max(ones):.3f} | "
                  f"{min(transitions):.3f} to {max(transitions):.3f} | {max(runs)} |")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"stream_attempts: error: {error}")
