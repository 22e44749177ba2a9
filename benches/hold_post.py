#!/usr/bin/env python3
# =============================================================================
# hold_post.py  held-peak error of the hold bench
# =============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from icepeak import readout, spice, waves  # noqa: E402

ELECTRONS = [30000, 1000, 10000, 3000]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    gap = 300e-6 if float(os.environ["SIGNOFF_PT_SEL"]) > 0.5 else 60e-6
    events = [60e-6 + index * gap for index in range(len(ELECTRONS))]
    columns = spice.read_columns(folder / "hold_wave.txt", ["hold", "adc", "sample", "shaper", "out"])
    try:
        result = readout.readout(columns, vdd, events)
    except waves.WaveError as error:
        print(f"hold: no held values: {error}")
        sys.exit(1)
    # the held value less the pedestal against the shaper peak above its
    # level at the pedestal read; the shaper's own baseline shift before each
    # event is printed apart, since the pdh holds it along with the peak
    peaks = readout.shaper_peaks(columns, events, reference_time=result.pedestal_time)
    local = readout.shaper_peaks(columns, events)
    print(f"pedestal_v = {result.pedestal:.6f}")
    for electrons, held, peak, own in zip(ELECTRONS, result.held, peaks, local):
        print(f"err_{electrons}_mv = {(held - peak) * 1e3:.4f}")
        print(f"shift_{electrons}_mv = {(peak - own) * 1e3:.4f}")
    print(f"error_ratio = {waves.hold_error_ratio(result.held, peaks):.4f}")


if __name__ == "__main__":
    main()
