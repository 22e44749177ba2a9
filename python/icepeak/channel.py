# =============================================================================
# channel.py  single-event runs of the whole channel
# =============================================================================
"""Peaking time, shaper amplitude and trim code from channel transients."""

import math
import os
from pathlib import Path

from . import benchlib, contributors, search, spice, waves

# The event comes 4 us after clear falls (at 2 us); the pdh is ready about
# 1.2 us after clear falls (hold bench), and the baseline is read 0.5 us
# before the event.
CLEAR_UNTIL = 2e-6
EVENT = 6e-6
ROOT = Path(__file__).resolve().parents[2]
TOP = ROOT / "spice" / "icepeak.spice"
OPTIONS = ".option gmin=1e-15 abstol=1e-16"

# transient step tp/250; --at tscale=0.5 (SIGNOFF_TSCALE) halves it for the convergence check
STEPS_PER_PEAKING = 250
# An event run ends this many peaking times after the event: the latest
# peak (code 7, 18 segments against 14 at code 3, slow_cold) comes at about
# 1.6 tp.
AFTER_EVENT = 2.5
STEP_SCALE = "SIGNOFF_TSCALE"

# The baseline before the event must sit near vref_s. An operating point
# found by source stepping once left the shaper output 0.54 V above vref_s
# before a 40 us event at slow_cold, and the run still printed a peaking
# time.
BASELINE_TOLERANCE = 0.02


def peaking_setting(pt_sel):
    return 5e-6 if pt_sel == 0 else 40e-6


def step_scale():
    raw = os.environ.get(STEP_SCALE, "1")
    try:
        scale = float(raw)
    except ValueError:
        raise ValueError(f"{STEP_SCALE} is not a number: {raw!r}") from None
    if not (math.isfinite(scale) and 0 < scale <= 1):
        raise ValueError(f"{STEP_SCALE} must lie in (0, 1], not {raw!r}")
    return scale


def transient(pt_sel):
    """Method and .tran line of an event run, the largest step equal to the print step.

    Gear is used because the trapezoidal rule rings on the stiff nodes of
    the pdh and the ADC load.
    """
    tp = peaking_setting(pt_sel)
    step = tp / STEPS_PER_PEAKING * step_scale()
    return f".option method=gear\n.tran {step:.6g} {EVENT + AFTER_EVENT * tp:.6g} 0 {step:.6g}"


def _event(pt_sel, code, leakage, electrons, folder):
    tp = peaking_setting(pt_sel)
    stop = EVENT + AFTER_EVENT * tp
    name = f"event_{pt_sel}_{code}_{leakage:.0e}_{electrons}"
    # Each run has a folder of its own. The waveform is written to the
    # bench folder, where the pulse plot reads it.
    wave = Path(folder).resolve() / f"{name}.txt"
    reference = Path(folder).resolve() / name / "vref_s.txt"
    body = "\n".join([
        OPTIONS,
        f".include {TOP}",
        benchlib.channel(pt_sel, code, leakage, [(EVENT, electrons)], clear_until=CLEAR_UNTIL),
        transient(pt_sel),
        ".control",
        "run",
        f"wrdata {wave} v(xdut.shp_out)",
        f"wrdata {reference} v(xdut.vref_s)",
        ".endc",
    ])
    wave.unlink(missing_ok=True)
    reference.unlink(missing_ok=True)
    output = spice.run_deck(body, Path(folder) / name, name)
    columns = spice.read_columns(wave, ["shaper"])
    base = waves.value_at(columns["time"], columns["shaper"], EVENT - 0.5e-6)
    references = spice.read_columns(reference, ["vref"])
    offset = base - waves.value_at(references["time"], references["vref"], EVENT - 0.5e-6)
    if abs(offset) > BASELINE_TOLERANCE:
        raise waves.WaveError(f"{name}: baseline {offset * 1e3:.1f} mV from vref_s before the event")
    when, top = waves.peak(columns["time"], columns["shaper"], EVENT, stop)
    return (when - EVENT - benchlib.PULSE / 2) * 1e6, top - base, output


def shaper_event(pt_sel, code, leakage, electrons, folder):
    """(peaking time in us, peak above baseline in V) of one event at shp_out."""
    tpeak, amplitude, _ = _event(pt_sel, code, leakage, electrons, folder)
    return tpeak, amplitude


def segments(code):
    """Segments of a divided resistor at a trim code: Rp = (11 + code) segments (shaper_rp)."""
    return 11 + code


def find_trim(folder, target_us=5.0, leakage=1e-12, electrons=30000):
    """Trim code whose 5 us peaking time lies nearest the target."""
    def measure(code):
        return shaper_event(0, code, leakage, electrons, folder)[0]

    return search.trim_search(measure, target_us, segments)


def output_noise(pt_sel, code, leakage, temperature, folder, start=None):
    """(integrated noise at shp_out in V rms, {device: V^2}), leakage shot noise included.

    ngspice's current source is silent, so a resistor of 2kT/(q IL) behind
    a blocking capacitor adds 2 q IL at the input. start gives node voltages
    of the same circuit's operating point, which spares the gmin stepping.
    The last argument of the noise line (pts_per_summary 1) makes ngspice
    keep each device's integrated noise; it leaves the total unchanged.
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
        spice.nodesets(start) if start else "",
        ".control",
        "noise v(xdut.shp_out) ileak dec 20 1 100meg 1",
        "setplot noise2",
        "print all",
        ".endc",
    ])
    output = spice.run_deck(body, Path(folder) / name, name)
    return contributors.device_noise(output)


def gain_and_noise(pt_sel, code, leakage, electrons, temperature, folder):
    """(shaper amplitude of one event in V, output noise in V rms, {device: V^2}) at one setting.

    The transient comes first; its operating point starts the .noise run.
    """
    _, amplitude, output = _event(pt_sel, code, leakage, electrons, folder)
    start = spice.initial_solution(output)
    return (amplitude, *output_noise(pt_sel, code, leakage, temperature, folder, start))
