#!/usr/bin/env python3
# =============================================================================
# ready_post.py  ready time of the channel from its wave record
# =============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from icepeak import spice, waves  # noqa: E402

BAND = 1e-3


def main():
    stem, start = sys.argv[1], float(sys.argv[2])
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = spice.read_columns(folder / f"{stem}_wave.txt", ["shp", "csa", "rdy", "hold", "clear"])
    time = columns["time"]
    try:
        rises = waves.rising_edges(time, columns["clear"], vdd / 2)
        clear = waves.falling_edges(time, columns["clear"], vdd / 2)
        if not rises or not clear or rises[-1] <= start or clear[-1] <= rises[-1]:
            raise waves.WaveError("no whole clear pulse after the start")
        # settling is judged before the last clear, whose edges kick the
        # shaper output by about 1 mV for a microsecond
        before = time < rises[-1] - 1e-6
        baseline, baseline_wait = waves.settle_time(time[before], columns["shp"][before], start, BAND)
        _, csa_wait = waves.settle_time(time[before], columns["csa"][before], start, BAND)
        arm = waves.last_low(time, columns["rdy"], clear[-1], vdd / 2)
        holds = [edge for edge in waves.rising_edges(time, columns["hold"], vdd / 2) if edge > clear[-1]]
    except waves.WaveError as error:
        print(f"{stem}: {error}")
        sys.exit(1)
    print(f"baseline_v = {baseline:.5f}")
    print(f"baseline_wait_ms = {baseline_wait * 1e3:.2f}")
    print(f"csa_wait_ms = {csa_wait * 1e3:.2f}")
    print(f"arm_after_clear_us = {arm * 1e6:.2f}")
    print(f"holds_after_clear = {len(holds)}")
    print(f"wait_ms = {baseline_wait * 1e3:.2f}")


if __name__ == "__main__":
    main()
