"""Writes this folder from release 2 (c)'s results and kept bisection of the CI sample at tt.

The run files are the first seven runs of sg13g2_dfrbp_1's rising data, the capturing ones thinned to
every 40th time point, the last one, and the 21 points on either side of each crossing of Q through
VDD/2, which is all the cross-check reads. The two summaries keep what the cross-check reads of each
cell's result. Run from the repository root after `make transient`:
python tests/cases/constraints/release2c/thin_runs.py
"""

import json
from pathlib import Path

import numpy as np

BUILD = Path("build")
SOURCE = BUILD / "runs/release2c/tt/sg13g2_dfrbp_1/rise/bisection"
HERE = Path(__file__).resolve().parent
RUNS = (0, 2, 4, 6)
KEPT_RUNS = 7
CELLS = {"sg13g2_dfrbp_1": ("rise",), "sg13g2_dlhq_1": ("rise", "fall")}
EVERY = 40
AROUND = 21
VDD = 1.2
Q_COLUMN = 5


def thin(table):
    keep = set(range(0, len(table), EVERY)) | {len(table) - 1}
    above = table[:, Q_COLUMN] >= VDD / 2
    for row in np.nonzero(above[1:] != above[:-1])[0]:
        keep |= set(range(max(0, row - AROUND), min(len(table), row + AROUND + 1)))
    return table[sorted(keep)]


def main():
    (HERE / "rise").mkdir(exist_ok=True)
    for run in RUNS:
        table = np.loadtxt(SOURCE / f"run_{run}.txt")
        np.savetxt(HERE / "rise" / f"run_{run}.txt", thin(table), fmt="%.17e")

    kept = json.loads((BUILD / "runs/release2c/tt/sg13g2_dfrbp_1/bisections.json").read_text())
    runs = [{"index": run["index"], "offset": run["offset"], "outcome": run["outcome"],
             "file": f"rise/run_{run['index']}.txt"} for run in kept["edges"]["rise"]["runs"][:KEPT_RUNS]]
    summary = {"nodes": kept["nodes"], "outputs": kept["outputs"], "edges": {"rise": {"runs": runs}}}
    (HERE / "bisections.json").write_text(json.dumps(summary, indent=1) + "\n")

    for cell, edges in CELLS.items():
        result = json.loads((BUILD / "release2c/tt" / f"{cell}.json").read_text())
        small = {key: result[key] for key in ("cell", "corner", "vdd", "temp", "load", "slew")}
        small["edges"] = {edge: {key: result["edges"][edge][key] for key in ("meta", "long_clock_to_q")}
                          for edge in edges}
        (HERE / f"{cell}.json").write_text(json.dumps(small, indent=1) + "\n")


if __name__ == "__main__":
    main()
