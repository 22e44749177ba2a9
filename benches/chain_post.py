#!/usr/bin/env python3
# =============================================================================
# chain_post.py  held amplitude of the chain bench
# =============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from icepeak import readout, spice, waves  # noqa: E402

EVENT = 50e-6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = spice.read_columns(folder / "chain_wave.txt", ["hold", "adc", "sample", "shaper", "out"])
    try:
        result = readout.readout(columns, vdd, [EVENT])
    except waves.WaveError as error:
        print(f"chain: no held value: {error}")
        sys.exit(1)
    peak = readout.shaper_peaks(columns, [EVENT], reference_time=result.pedestal_time)[0]
    print(f"pedestal_v = {result.pedestal:.6f}")
    print(f"shaper_peak_v = {peak:.6f}")
    print(f"held_v = {result.held[0]:.6f}")


if __name__ == "__main__":
    main()
