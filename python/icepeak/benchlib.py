# =============================================================================
# benchlib.py  netlist fragments for the command benches
# =============================================================================
"""Detector, pins and stimulus around the icepeak top cell."""

ELECTRON = 1.602176634e-19
PULSE = 100e-9


def trim_bits(code):
    if not 0 <= code <= 7 or int(code) != code:
        raise ValueError(f"trim code {code} is not 0 to 7")
    return [(code >> bit) & 1 for bit in range(3)]


def channel(pt_sel, code, leakage, events, clear_until=5e-6, noise_input=False):
    """The channel with its detector, static pins and charge events.

    events: list of (time, electrons). Pins are driven through 1 kOhm.
    clear is held high until clear_until so the latches start defined.
    noise_input gives the leakage source the unit AC value that .noise needs.
    """
    if pt_sel not in (0, 1):
        raise ValueError("pt_sel is 0 or 1")
    if leakage <= 0:
        raise ValueError("leakage must be positive")
    points = ["0 0"]
    for when, electrons in sorted(events):
        current = electrons * ELECTRON / PULSE
        points += [f"{when:.9g} 0", f"{when + 1e-9:.9g} {current:.6g}",
                   f"{when + PULSE:.9g} {current:.6g}", f"{when + PULSE + 1e-9:.9g} 0"]
    bits = trim_bits(code)
    lines = [
        "vdd     vdd     0   {vdd}",
        "cdet    in      0   200f",
        f"ileak   in      0   dc {leakage:.6g} ac {1 if noise_input else 0}",
        f"iq      in      0   pwl({' '.join(points)})",
        f"vpt     ptd     0   {{vdd*{pt_sel}}}",
        f"vt0     t0d     0   {{vdd*{bits[0]}}}",
        f"vt1     t1d     0   {{vdd*{bits[1]}}}",
        f"vt2     t2d     0   {{vdd*{bits[2]}}}",
        f"vclr    clrd    0   pwl(0 {{vdd}} {clear_until:.9g} {{vdd}} {clear_until + 5e-9:.9g} 0)",
        "vzero   zerod   0   0",
        "rpt     ptd     pt_sel  1k",
        "rt0     t0d     trim0   1k",
        "rt1     t1d     trim1   1k",
        "rt2     t2d     trim2   1k",
        "rclr    clrd    clear   1k",
        "rlck    zerod   lockout 1k",
        "rrst    zerod   reset   1k",
        "cout    out     0   10p",
        "chold   hold    0   5p",
        "xdut    vdd 0 in out pt_sel trim0 trim1 trim2 hold clear lockout reset icepeak",
    ]
    return "\n".join(lines)
