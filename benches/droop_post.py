#!/usr/bin/env python3
# =============================================================================
# droop_post.py  held-peak droop over 1 ms
# =============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from icepeak import readout, spice, waves  # noqa: E402

EVENTS = [60e-6, 1.16e-3]
ELECTRONS = [1000, 30000]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = spice.read_columns(folder / "droop_wave.txt", ["hold", "adc", "sample", "shaper", "out"])
    holds = waves.rising_edges(columns["time"], columns["hold"], vdd / 2)
    samples = readout.read_samples(columns)
    # pedestal, then two samples an event
    if len(holds) != len(EVENTS) or len(samples) != 1 + 2 * len(EVENTS):
        print(f"droop: {len(holds)} holds and {len(samples)} samples for {len(EVENTS)} events")
        sys.exit(1)
    droops = []
    for index, electrons in enumerate(ELECTRONS):
        early, late = samples[1 + 2 * index], samples[2 + 2 * index]
        droops.append(abs(early - late) * 1e3)
        print(f"droop_{electrons}_mv = {(early - late) * 1e3:.4f}")
    print(f"droop_mv = {max(droops):.4f}")


if __name__ == "__main__":
    main()
