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
    Loop("pm_csa_deg", "icepeak", "xcsa", 4, load_side=True, settings=[(0, 0.1e-12), (0, 10e-12)]),
    Loop("pm_gain_deg", "gain", "xfb", 2),
    Loop("pm_integrator1_deg", "shaper", "xa1", 5),
    Loop("pm_integrator2_deg", "shaper", "xa2", 5),
    Loop("pm_conveyor_deg", "shaper_conv", "xm1", 2, load_side=True, parent=("shaper", "xcvx")),
    Loop("pm_conveyor_deg", "shaper_conv", "xm1", 2, load_side=True, parent=("shaper", "xcv1")),
    Loop("pm_conveyor_deg", "shaper_conv", "xm1", 2, load_side=True, parent=("shaper", "xcv2")),
    Loop("pm_baseline_deg", "shaper", "xcv2", 4, load_side=True, sweep="dec 10 0.01 100k"),
    Loop("pm_vgf_replica_deg", "bias", "xfol", 2, load_side=True,
         settings=[(0, 0.1e-12), (0, 10e-12)], sweep="dec 10 0.01 10meg"),
]


INSTANCE = {"bias": "xbias", "csa": "xcsa", "gain": "xgain", "shaper": "xshaper", "pdh": "xpdh"}


def hierarchy(spec, tag):
    if spec.subckt == "icepeak":
        return ["icepeak"], ["xdut"]
    if spec.parent:
        return (["icepeak", spec.parent[0], f"{spec.subckt}_{tag}"],
                ["xdut", INSTANCE[spec.parent[0]], spec.parent[1]])
    return ["icepeak", spec.subckt], ["xdut", INSTANCE[spec.subckt]]


def setting_name(pt_sel, leakage):
    return f"{pt_sel}_{leakage:.0e}"


def operating_point(pt_sel, leakage, folder, start=None):
    """Node voltages of the unbroken channel at one setting, from start's if given."""
    name = f"op_{setting_name(pt_sel, leakage)}"
    body = "\n".join([
        channel.OPTIONS,
        f".include {channel.TOP}",
        benchlib.channel(pt_sel, 3, leakage, []),
        spice.nodesets(channel.guess(start, pt_sel)) if start else "",
        ".control",
        "op",
        "print all",
        ".endc",
    ])
    return spice.operating_point(spice.run_deck(body, Path(folder) / name, name))


def margin(spec, pt_sel, leakage, netlist, folder, index, start):
    """Phase margin and crossover of one loop at one setting.

    Both injections run in one ngspice process. The unbroken channel's
    operating point, with the renamed node set to its partner's value, is
    given as nodesets, so that each AC run converges in a few iterations
    instead of stepping gmin again; a nodeset only guides the solution.
    """
    tag = "brk"
    top_level = spec.subckt == "icepeak"
    source = channel.TOP.read_text() if top_level else netlist
    broken, forward, back = loop.break_netlist(source, spec.subckt, spec.instance, spec.port,
                                               tag=tag, load_side=spec.load_side, parent=spec.parent)
    cells, top = (netlist, broken) if top_level else (broken, channel.TOP.read_text())
    subckts, instances = hierarchy(spec, tag)
    text = cells + top
    forward_vector = loop.vector_name(text, subckts, instances, forward)
    back_vector = loop.vector_name(text, subckts, instances, back)
    renamed, partner = (forward_vector, back_vector) if spec.load_side else (back_vector, forward_vector)
    guess = dict(start)
    if partner in start:
        guess[renamed] = start[partner]

    name = f"loop{index}_{setting_name(pt_sel, leakage)}"
    workdir = Path(folder) / name
    workdir.mkdir(parents=True, exist_ok=True)
    patched = workdir / f"{name}.spice"
    patched.write_text(cells)
    top_file = workdir / f"{name}_top.spice"
    top_file.write_text(top)
    path = ".".join(instances)
    body = "\n".join([
        channel.OPTIONS,
        f".param {tag}_v=0 {tag}_i=0",
        f".include {patched}",
        f".include {top_file}",
        benchlib.channel(pt_sel, 3, leakage, []),
        spice.nodesets(guess),
        ".control",
        *loop.middlebrook_runs(f"v.{path}.v{tag}", f"i.{path}.i{tag}", spec.sweep,
                               forward_vector, back_vector, name),
        ".endc",
    ])
    spice.run_deck(body, workdir, name, netlist=False)
    volt = np.loadtxt(workdir / f"{name}_v.txt", ndmin=2)
    amp = np.loadtxt(workdir / f"{name}_i.txt", ndmin=2)
    return loop.phase_margin(*loop.run_gain(volt, amp))


def pdh_loop(folder, name, figure):
    """One of the pdh's own loop decks (tracking loop or buffer)."""
    deck = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    output = spice.run_deck(deck.replace(".end\n", "").rstrip(), Path(folder) / name, name)
    return spice.parse_figures(output, [figure])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    _, netlist_path = spice.sign_off_inputs()
    netlist = netlist_path.read_text()
    jobs = [(index, spec, pt_sel, leakage) for index, spec in enumerate(LOOPS)
            for pt_sel, leakage in spec.settings]
    settings = list(dict.fromkeys((pt_sel, leakage) for _, _, pt_sel, leakage in jobs))

    # The pdh decks are the longest runs and start first. The operating
    # point at the middle leakage of each pt_sel is solved from scratch and
    # starts the others of that pt_sel, a decade away. Every operating point
    # is queued before the runs that wait for it, so that a waiting run
    # never holds the worker its operating point needs.
    leakages = {}
    for key in settings:
        leakages.setdefault(key[0], []).append(key)
    firsts = {pt_sel: sorted(keys)[len(keys) // 2] for pt_sel, keys in leakages.items()}
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        pdh_runs = [pool.submit(pdh_loop, folder, "pdh_track_loop", "pm_track_deg"),
                    pool.submit(pdh_loop, folder, "pdh_buffer_loop", "pm_buffer_deg")]
        futures = list(pdh_runs)
        points = {key: pool.submit(operating_point, *key, folder) for key in firsts.values()}
        for key in settings:
            if key not in points:
                first = points[firsts[key[0]]]
                points[key] = pool.submit(lambda key=key, first=first: operating_point(*key, folder, first.result()))
        futures += points.values()
        loops = [pool.submit(lambda job=job: margin(job[1], job[2], job[3], netlist, folder, job[0],
                                                    points[(job[2], job[3])].result()))
                 for job in jobs]
        futures += loops
        try:
            pdh = {}
            for run in pdh_runs:
                pdh.update(run.result())
            margins = [future.result() for future in loops]
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    worst = {}
    for (index, spec, pt_sel, leakage), (pm, crossover) in zip(jobs, margins):
        label = f"{spec.figure[:-4]}_{index}_pt{pt_sel}_{leakage * 1e12:g}pa"
        print(f"{label}_deg = {pm:.2f}")
        print(f"{label}_hz = {crossover:.4g}")
        worst[spec.figure] = min(worst.get(spec.figure, 180.0), pm)
    worst.update(pdh)
    for figure, value in worst.items():
        print(f"{figure} = {value:.2f}")


if __name__ == "__main__":
    bench.run(main, "stability")
