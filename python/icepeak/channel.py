# =============================================================================
# channel.py  single-event runs of the whole channel
# =============================================================================
"""Peaking time, shaper amplitude and trim code from channel transients."""

from pathlib import Path

from . import benchlib, search, spice, waves

EVENT = 10e-6
ROOT = Path(__file__).resolve().parents[2]
TOP = ROOT / "spice" / "icepeak.spice"
OPTIONS = ".option gmin=1e-15 abstol=1e-16"


def peaking_setting(pt_sel):
    return 5e-6 if pt_sel == 0 else 40e-6


def shaper_event(pt_sel, code, leakage, electrons, folder):
    """(peaking time in us, peak above baseline in V) of one event at shp_out."""
    tp = peaking_setting(pt_sel)
    stop = EVENT + 4 * tp
    name = f"event_{pt_sel}_{code}_{leakage:.0e}_{electrons}"
    body = "\n".join([
        OPTIONS,
        f".include {TOP}",
        benchlib.channel(pt_sel, code, leakage, [(EVENT, electrons)]),
        f".tran {tp / 250:.6g} {stop:.6g}",
        ".control",
        "run",
        f"wrdata {name}.txt v(xdut.shp_out)",
        ".endc",
    ])
    folder = Path(folder)
    spice.run_deck(body, folder, name)
    columns = spice.read_columns(folder / f"{name}.txt", ["shaper"])
    base = waves.value_at(columns["time"], columns["shaper"], EVENT - 0.5e-6)
    when, top = waves.peak(columns["time"], columns["shaper"], EVENT, stop)
    return (when - EVENT - benchlib.PULSE / 2) * 1e6, top - base


def find_trim(folder, target_us=5.0, leakage=1e-12, electrons=30000):
    """Trim code whose 5 us peaking time lies nearest the target."""
    return search.trim_search(
        lambda code: shaper_event(0, code, leakage, electrons, folder)[0], target_us)


def output_noise(pt_sel, code, leakage, temperature, folder):
    """Integrated noise at shp_out in V rms, leakage shot noise included.

    ngspice's current source is silent, so a resistor of 2kT/(q IL) behind
    a blocking capacitor adds 2 q IL at the input.
    """
    kelvin = temperature + 273.15
    shot_ohms = 2 * 1.380649e-23 * kelvin / (benchlib.ELECTRON * leakage)
    name = f"noise_{pt_sel}_{code}_{leakage:.0e}"
    body = "\n".join([
        OPTIONS,
        f".include {TOP}",
        benchlib.channel(pt_sel, code, leakage, [], noise_input=True),
        f"rshot   in      nshot {shot_ohms:.6g}",
        "cshot   nshot   0   1",
        ".control",
        "noise v(xdut.shp_out) ileak dec 20 1 100meg",
        "setplot noise2",
        "print onoise_total",
        ".endc",
    ])
    output = spice.run_deck(body, folder, name)
    return spice.parse_figures(output, ["onoise_total"])["onoise_total"]
