#!/usr/bin/env python3
# =============================================================================
# plot_pulses.py  shaper output of the peaking bench, both settings
# =============================================================================
"""Plot the 5 us and 40 us shaper pulses that the peaking bench wrote."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from icepeak import channel, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="peaking bench run folder")
    parser.add_argument("code", type=int, help="trim code the search found")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for pt_sel, label in ((0, "5 us"), (1, "40 us")):
        path = args.folder / f"event_{pt_sel}_{args.code}_1e-12_30000.txt"
        columns = spice.read_columns(path, ["shaper"])
        tp = channel.peaking_setting(pt_sel)
        time = (columns["time"] - channel.EVENT) / tp
        axis.plot(time, columns["shaper"], label=label)
    axis.set_xlim(-0.5, 4)
    axis.set_xlabel("time after the event / peaking setting")
    axis.set_ylabel("shp_out (V)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
