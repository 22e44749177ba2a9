#!/usr/bin/env python3
# =============================================================================
# stability.py  phase margin of every feedback loop by Middlebrook's method
# =============================================================================
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from icepeak import bench, benchlib, channel, loop, spice  # noqa: E402


@dataclass
class Loop:
    figure: str
    subckt: str
    instance: str
    port: int
    load_side: bool = False
    parent: tuple = None
    settings: list = field(default_factory=lambda: [(0, 1e-12), (1, 1e-12)])
    sweep: str = "dec 10 10 300meg"


LOOPS = [
    Loop("pm_csa_deg", "csa", "xamp", 4, settings=[(0, 0.1e-12), (0, 10e-12)]),
    Loop("pm_gain_deg", "gain", "xfb", 2),
    Loop("pm_integrator1_deg", "shaper", "xa1", 5),
    Loop("pm_integrator2_deg", "shaper", "xa2", 5),
    Loop("pm_conveyor_deg", "shaper_conv", "xm1", 2, load_side=True, parent=("shaper", "xcvx")),
    Loop("pm_conveyor_deg", "shaper_conv", "xm1", 2, load_side=True, parent=("shaper", "xcv1")),
    Loop("pm_conveyor_deg", "shaper_conv", "xm1", 2, load_side=True, parent=("shaper", "xcv2")),
    Loop("pm_baseline_deg", "shaper", "xcv2", 4, load_side=True, sweep="dec 10 0.01 100k"),
]


WORKERS = 3
INSTANCE = {"csa": "xcsa", "gain": "xgain", "shaper": "xshaper", "pdh": "xpdh"}


def hierarchy(spec, tag):
    if spec.parent:
        return (["icepeak", spec.parent[0], f"{spec.subckt}_{tag}"],
                ["xdut", INSTANCE[spec.parent[0]], spec.parent[1]])
    return ["icepeak", spec.subckt], ["xdut", INSTANCE[spec.subckt]]


def margin(spec, pt_sel, leakage, netlist, folder, index):
    tag = "brk"
    broken, forward, back = loop.break_netlist(netlist, spec.subckt, spec.instance, spec.port,
                                               tag=tag, load_side=spec.load_side, parent=spec.parent)
    subckts, instances = hierarchy(spec, tag)
    text = broken + channel.TOP.read_text()
    forward_vector = loop.vector_name(text, subckts, instances, forward)
    back_vector = loop.vector_name(text, subckts, instances, back)
    source = "v." + ".".join(instances + ["v" + tag])
    patched = Path(folder) / f"loop{index}_{pt_sel}_{leakage:.0e}.spice"
    patched.write_text(broken)

    def run(mode, volts, amps):
        name = f"loop{index}_{pt_sel}_{leakage:.0e}_{mode}"
        body = "\n".join([
            channel.OPTIONS,
            f".param {tag}_v={volts} {tag}_i={amps}",
            f".include {patched}",
            f".include {channel.TOP}",
            benchlib.channel(pt_sel, 3, leakage, []),
            ".control",
            f"ac {spec.sweep}",
            f"let vf = v({forward_vector})",
            f"let vb = v({back_vector})",
            f"let ib = i({source})",
            f"wrdata {name}.txt vf vb ib",
            ".endc",
        ])
        spice.run_deck(body, folder, name, netlist=False)
        return np.loadtxt(Path(folder) / f"{name}.txt", ndmin=2)

    volt, amp = run("v", 1, 0), run("i", 0, 1)
    frequency = volt[:, 0]
    v_forward = volt[:, 1] + 1j * volt[:, 2]
    v_back = volt[:, 4] + 1j * volt[:, 5]
    i_back = amp[:, 7] + 1j * amp[:, 8]
    gain = loop.loop_gain(v_forward, v_back, i_back)
    return loop.phase_margin(frequency, gain)


def pdh_loops(folder):
    """The pdh's own loop deck: tracking loop at three currents, buffer."""
    deck = (ROOT / "benches" / "pdh_loop.sp").read_text().split("\n", 1)[1]
    output = spice.run_deck(deck.replace(".end\n", "").rstrip(), folder, "pdh_loop")
    return spice.parse_figures(output, ["pm_track_deg", "pm_buffer_deg"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    _, netlist_path = spice.sign_off_inputs()
    netlist = netlist_path.read_text()
    jobs = [(index, spec, pt_sel, leakage) for index, spec in enumerate(LOOPS)
            for pt_sel, leakage in spec.settings]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pdh = pool.submit(pdh_loops, folder)
        margins = list(pool.map(lambda job: margin(job[1], job[2], job[3], netlist, folder, job[0]), jobs))
        worst = {}
        for (index, spec, pt_sel, leakage), (pm, crossover) in zip(jobs, margins):
            label = f"{spec.figure[:-4]}_{index}_pt{pt_sel}_{leakage * 1e12:g}pa"
            print(f"{label}_deg = {pm:.2f}")
            print(f"{label}_hz = {crossover:.4g}")
            worst[spec.figure] = min(worst.get(spec.figure, 180.0), pm)
        worst.update(pdh.result())
    for figure, value in worst.items():
        print(f"{figure} = {value:.2f}")


if __name__ == "__main__":
    bench.run(main, "stability")
