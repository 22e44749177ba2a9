#!/usr/bin/env python3
# =============================================================================
# ptswitch_post.py  baseline step, holder slew and settling after pt_sel
# =============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from icepeak import spice, waves  # noqa: E402

SWITCH = 0.2e-3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    columns = spice.read_columns(folder / "ptswitch_wave.txt", ["error"])
    try:
        result = waves.recovery(columns["time"], columns["error"], SWITCH, 1e-3, holdoff=0.5e-3)
    except waves.WaveError as error:
        print(f"ptswitch: {error}")
        sys.exit(1)
    print(f"step_mv = {result.step * 1e3:.3f}")
    print(f"slew_mv_per_ms = {result.slew:.4f}")
    print(f"tau_ms = {result.tau * 1e3:.3f}")
    print(f"settle_ms = {result.settle * 1e3:.2f}")


if __name__ == "__main__":
    main()
