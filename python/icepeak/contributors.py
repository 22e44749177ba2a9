# =============================================================================
# contributors.py  output noise grouped by block
# =============================================================================
"""Per-device integrated output noise from ngspice, summed by instance path."""

import math
import re

TOTAL = "onoise_total"
LINE = re.compile(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$")

# Noise generators inside one device: BSIM4 names them after a dot, the
# resistor after an underscore. A device's own vector is their sum.
SOURCES = (".rd", ".rs", ".rg", ".rbps", ".rbpd", ".rbpb", ".rbsb", ".rbdb",
           ".id", ".1overf", ".igs", ".igd", ".igb", "_thermal", "_1overf")

# Rounding of numdgt=10 leaves about 1e-10 of a sum.
SUM_TOLERANCE = 1e-6


def _shaper(*names):
    return [f"xdut.xshaper.{name}" for name in names]


# -----------------------------------------------------------------------------
# Groups by instance path
# -----------------------------------------------------------------------------
# A device goes to the group of the longest path that begins its own path.
GROUPS = [
    ("input",       "input device",
     ["xdut.xcsa.xamp.xmin"]),
    ("mf_leakage",  "Mf and leakage shot noise",
     ["xdut.xcsa.xfb.xmf", "rshot"]),
    ("csa_rest",    "rest of the charge amplifier",
     ["xdut.xcsa"]),
    ("gain_stage",  "gain stage",
     ["xdut.xgain"]),
    ("dividers",    "conveyors, divider banks and segment strings",
     _shaper("xcvx", "xcv1", "xcv2",
             "xoxx", "xcxx", "xox1", "xcx1", "xo11", "xc11", "xt11",
             "xo12", "xc12", "xo22", "xc22", "xt22",
             "xibx", "xib1", "xib2",
             "xibr", "xrb1", "xrc1", "xrb8", "xrc8", "xr8n", "xr8p", "xr8o",
             "xorx", "xcrx", "xtrx",
             "xrx", "xr1", "xr2")),
    ("integrators", "integrator amplifiers",
     _shaper("xa1", "xa2")),
    ("baseline",    "baseline holder",
     _shaper("xbn1", "xbp1", "xbp2", "xbn2", "xbn3", "xbm1", "xbm2", "xbc1",
             "xbc2", "xbf1", "xbf2", "xbk1", "xbk2", "xbm3", "xbm4", "xcbl")),
    ("bias",        "bias block",
     ["xdut.xbias"]),
    ("rest",        "x buffer, shaper bias and decode, pdh, pin resistors",
     _shaper("xbx", "xpd", "xpn", "xnd", "xpc", "xcn1", "xcn2", "xcn3", "xcp1", "xcp2",
             "xcps", "xipt", "xit0", "xit1", "xit2")
     + ["xdut.xpdh", "rpt", "rt0", "rt1", "rt2", "rclr", "rlck", "rrst"]),
]


class NoiseTableError(ValueError):
    """A device noise table that is missing, garbled or does not add up."""


def _value(name, raw):
    try:
        value = float(raw)
    except ValueError:
        raise NoiseTableError(f"{name} is not a number: {raw!r}") from None
    if not math.isfinite(value) or value < 0:
        raise NoiseTableError(f"{name} is not a finite rms voltage: {raw!r}")
    return value


def device_noise(text):
    """(total in V rms, {device: V^2}) from 'print all' of ngspice's noise2 plot.

    The noise run must give pts_per_summary, or ngspice keeps no device
    vectors. Each device's power must equal the sum of its generators' and
    all devices together the total.
    """
    vectors = {}
    for line in text.splitlines():
        if not line.lstrip().startswith(TOTAL):
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseTableError(f"unreadable noise line: {line!r}")
        name, raw = match.groups()
        value = _value(name, raw)
        if name in vectors and vectors[name] != value:
            raise NoiseTableError(f"{name} printed twice: {vectors[name]} and {value}")
        vectors[name] = value

    if TOTAL not in vectors:
        raise NoiseTableError(f"{TOTAL} not printed")
    total = vectors.pop(TOTAL)
    if not total > 0:
        raise NoiseTableError(f"{TOTAL} is zero")

    # devices and their generators
    devices = {}
    generators = {}
    for name, value in vectors.items():
        if name[len(TOTAL)] not in "._":
            raise NoiseTableError(f"unreadable noise vector: {name}")
        owner = next((name[:-len(suffix)] for suffix in SOURCES
                      if name.endswith(suffix) and name[:-len(suffix)] in vectors), None)
        if owner is None:
            devices[name] = value
        else:
            generators.setdefault(owner, []).append(value)
    if not devices:
        raise NoiseTableError("no device noise printed; pts_per_summary missing from the noise run")

    # sums
    floor = SUM_TOLERANCE * total ** 2
    for name, parts in generators.items():
        whole = sum(part ** 2 for part in parts)
        if not math.isclose(devices[name] ** 2, whole, rel_tol=SUM_TOLERANCE, abs_tol=floor):
            raise NoiseTableError(f"{name} is not the sum of its generators")
    powers = {name[len(TOTAL) + 1:]: value ** 2 for name, value in devices.items()}
    if not math.isclose(sum(powers.values()), total ** 2, rel_tol=SUM_TOLERANCE):
        raise NoiseTableError(f"device noise adds to {math.sqrt(sum(powers.values())):.6g} V, "
                              f"not the {TOTAL} of {total:.6g} V")
    return total, powers


def instance_path(device):
    """Instance path of an ngspice device name: 'm.xdut.xcsa.xamp.xmin.m0' gives its x levels and leaf."""
    parts = device.split(".")
    if any(not part for part in parts):
        raise NoiseTableError(f"unreadable device name: {device!r}")
    return tuple(parts[1:]) if len(parts) > 1 else (device,)


def group_of(device, groups=GROUPS):
    path = instance_path(device)
    best, depth = None, 0
    for key, _, prefixes in groups:
        for prefix in prefixes:
            steps = tuple(prefix.split("."))
            if path[:len(steps)] == steps and len(steps) > depth:
                best, depth = key, len(steps)
    if best is None:
        raise NoiseTableError(f"{device} belongs to no group")
    return best


def group_shares(total, powers, groups=GROUPS):
    """{group: fraction of the total output noise power}, in the order of groups.

    Every group must hold at least one device, and the fractions must add to one.
    """
    sums = {key: 0.0 for key, _, _ in groups}
    counts = dict.fromkeys(sums, 0)
    for device, power in powers.items():
        key = group_of(device, groups)
        sums[key] += power
        counts[key] += 1
    empty = [key for key, count in counts.items() if not count]
    if empty:
        raise NoiseTableError(f"no device in group {', '.join(empty)}")
    shares = {key: power / total ** 2 for key, power in sums.items()}
    if not math.isclose(sum(shares.values()), 1.0, rel_tol=SUM_TOLERANCE):
        raise NoiseTableError(f"group shares add to {sum(shares.values()):.6f}")
    return shares


def group_enc(enc_electrons, shares):
    """{group: ENC in electrons} that the group alone would give; they add in quadrature."""
    return {key: enc_electrons * math.sqrt(share) for key, share in shares.items()}


# -----------------------------------------------------------------------------
# Drawn charge amplifier
# -----------------------------------------------------------------------------
def _subckt_cards(netlist, name):
    cards, inside = [], False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside = True
        elif inside and keyword == ".ends":
            return cards
        elif inside and keyword.startswith("+") and cards:
            cards[-1] += fields[1:] if keyword == "+" else [keyword[1:]] + fields[1:]
        elif inside:
            cards.append(fields)
    raise NoiseTableError(f"no subcircuit {name} in the netlist")


def drawn_csa_groups(netlist, instance="xdut.xcsa", groups=GROUPS):
    """GROUPS with the input device and Mf found by their nets in a flat csa.

    A flat extraction keeps net names but renumbers devices, so the input
    device is every MOS whose gate is on 'gate', and Mf every MOS gated by
    vgf on the diffusion path from 'in' to 'out'. A csa built of its
    schematic subcircuits is left to the path groups.
    """
    cards = _subckt_cards(netlist, "csa")
    models = [next((field for field in card[1:] if "=" not in field and not _is_number(field)
                    and ("sky130" in field or field.startswith("csa_"))), "") for card in cards]
    if any(model.startswith("csa_") for model in models):
        return groups
    mos = []
    for card, model in zip(cards, models):
        if card[0][0].lower() == "x" and "fet" in model:
            position = card.index(model)
            if position != 5:
                raise NoiseTableError(f"MOS {card[0]} has {position - 1} nodes, not 4")
            mos.append((card[0].lower(),) + tuple(card[1:4]))
    inputs = [name for name, _, gate, _ in mos if gate == "gate"]
    reached, mf = {"in"}, set()
    while True:
        step = {name for name, drain, gate, source in mos if gate == "vgf" and name not in mf
                and (drain in reached or source in reached)}
        if not step:
            break
        mf |= step
        for name, drain, _, source in mos:
            if name in step:
                reached |= {drain, source} - {"out"}
    if not inputs or not mf:
        raise NoiseTableError("flat csa without an input device on gate or Mf from in")
    extra = {"input": inputs, "mf_leakage": sorted(mf)}
    return [(key, text, prefixes + [f"{instance}.{name}" for name in extra.get(key, [])])
            for key, text, prefixes in groups]


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
