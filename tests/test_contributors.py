# =============================================================================
# test_contributors.py  device noise table and its groups
# =============================================================================
import math
from pathlib import Path

import pytest

from icepeak import contributors

NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8_lvt"

# -----------------------------------------------------------------------------
# Fake noise2 table
# -----------------------------------------------------------------------------
# One device in every group, rms values in uV chosen so that the powers are
# whole numbers of uV^2 adding to 10000: onoise_total is 100 uV.
DEVICES = [
    (f"m.xdut.xcsa.xamp.xmin.{NFET}",          "input",       69.0),
    (f"m.xdut.xcsa.xfb.xmf.xseg2.{PFET}",      "mf_leakage",  12.0),
    ("rshot",                                  "mf_leakage",  16.0),
    (f"m.xdut.xcsa.xfb.xpz07.xseg1.{PFET}",    "csa_rest",     9.0),
    (f"m.xdut.xcsa.xamp.xmsrc.{PFET}",         "csa_rest",    12.0),
    (f"m.xdut.xgain.xmain.xina.{NFET}",        "gain_stage",  20.0),
    (f"m.xdut.xshaper.xorx.{NFET}",            "dividers",    50.0),
    (f"m.xdut.xshaper.xcv1.xb8.{NFET}",        "dividers",    10.0),
    ("r.xdut.xshaper.xr2.xr11.rbody",          "dividers",    10.0),
    (f"m.xdut.xshaper.xa2.xm1.{PFET}",         "integrators", 10.0),
    (f"m.xdut.xshaper.xbm2.{NFET}",            "baseline",     4.0),
    (f"m.xdut.xbias.xm4.{PFET}",               "bias",        37.0),
    (f"m.xdut.xshaper.xbx.xm1.{PFET}",         "rest",         3.0),
    (f"m.xdut.xpdh.xlvl.xm1.{NFET}",           "rest",         4.0),
    ("rpt",                                    "rest",         2.0),
]

# uV^2 by group
POWERS = {"input": 4761.0, "mf_leakage": 400.0, "csa_rest": 225.0, "gain_stage": 400.0,
          "dividers": 2700.0, "integrators": 100.0, "baseline": 16.0, "bias": 1369.0,
          "rest": 29.0}


def table(devices=DEVICES, total=None, drop=(), garble=None):
    """'print all' of a noise2 plot: totals, generators and input-referred lines."""
    lines = ["No. of Data Rows : 1"]
    power = sum(rms ** 2 for _, _, rms in devices)
    total = math.sqrt(power) if total is None else total
    lines.append(f"onoise_total = {total * 1e-6:.10e}")
    lines.append(f"inoise_total = {total * 3e-9:.10e}")
    for name, _, rms in devices:
        if name.startswith("m."):
            parts = [("id", rms * 0.8), ("1overf", rms * 0.6), ("rg", 0.0)]
            joint = "."
        else:
            parts = [("thermal", rms), ("1overf", 0.0)]
            joint = "_"
        head = "onoise_total." if name.startswith("m.") else "onoise_total_"
        lines.append(f"{head}{name} = {rms * 1e-6:.10e}")
        for suffix, value in parts:
            lines.append(f"{head}{name}{joint}{suffix} = {value * 1e-6:.10e}")
        lines.append(f"i{head[1:]}{name} = {rms * 7e-9:.10e}")
    lines = [line for line in lines if not any(line.startswith(item) for item in drop)]
    if garble:
        lines = [garble(line) for line in lines]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_devices_keep_their_own_power_and_drop_the_generators():
    total, powers = contributors.device_noise(table())
    assert total == pytest.approx(100e-6, rel=1e-9)
    assert len(powers) == len(DEVICES)
    assert powers["rshot"] == pytest.approx(256e-12, rel=1e-9)
    assert powers[f"m.xdut.xcsa.xamp.xmin.{NFET}"] == pytest.approx(4761e-12, rel=1e-9)


def test_each_device_goes_to_its_group():
    for name, group, _ in DEVICES:
        assert contributors.group_of(name) == group, name


def test_group_shares_are_fractions_of_the_power():
    total, powers = contributors.device_noise(table())
    shares = contributors.group_shares(total, powers)
    assert list(shares) == [key for key, _, _ in contributors.GROUPS]
    for key, power in POWERS.items():
        assert shares[key] == pytest.approx(power / 10000.0, rel=1e-6), key
    assert sum(shares.values()) == pytest.approx(1.0, rel=1e-9)


def test_group_enc_adds_in_quadrature():
    shares = {"input": 0.36, "dividers": 0.64}
    enc = contributors.group_enc(130.0, shares)
    assert enc == pytest.approx({"input": 78.0, "dividers": 104.0})
    assert math.hypot(*enc.values()) == pytest.approx(130.0)


def test_longest_path_wins():
    # the input device and Mf sit inside the charge amplifier's own prefix;
    # xbx (x buffer) is not the baseline holder's xb*; xr1 the string, xr11 its segment
    assert contributors.group_of(f"m.xdut.xcsa.xamp.xmin.{NFET}") == "input"
    assert contributors.group_of(f"m.xdut.xcsa.xamp.xmin2.{NFET}") == "csa_rest"
    assert contributors.group_of(f"m.xdut.xcsa.xfb.xmf.xseg1.{PFET}") == "mf_leakage"
    assert contributors.group_of(f"m.xdut.xshaper.xbx.xm5.{PFET}") == "rest"
    assert contributors.group_of("r.xdut.xshaper.xr1.xr11.rbody") == "dividers"
    assert contributors.group_of("r.xdut.xbias.xr1") == "bias"
    backwards = list(reversed(contributors.GROUPS))
    for name, group, _ in DEVICES:
        assert contributors.group_of(name, backwards) == group, name


def test_no_path_is_listed_twice():
    prefixes = [prefix for _, _, listed in contributors.GROUPS for prefix in listed]
    assert len(prefixes) == len(set(prefixes))


# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------
def test_missing_total_or_device_table_fails():
    with pytest.raises(contributors.NoiseTableError):
        contributors.device_noise(table(drop=("onoise_total =",)))
    with pytest.raises(contributors.NoiseTableError):
        contributors.device_noise("onoise_total = 1.0e-04\ninoise_total = 3.0e-07\n")
    with pytest.raises(contributors.NoiseTableError):
        contributors.device_noise("")


def test_a_missing_device_fails_the_sum():
    with pytest.raises(contributors.NoiseTableError):
        contributors.device_noise(table(drop=("onoise_total.m.xdut.xbias.xm4",)))


def test_a_total_off_by_a_factor_fails():
    for factor in (2.0, math.sqrt(2.0), 0.5):
        with pytest.raises(contributors.NoiseTableError):
            contributors.device_noise(table(total=100.0 * factor))


def test_garbled_lines_fail():
    def word(line):
        return line + " V" if line.startswith(f"onoise_total.m.xdut.xcsa.xamp.xmin.{NFET} ") else line

    def nan(line):
        return line.split("=")[0] + "= nan" if line.startswith("onoise_total.m.xdut.xgain") else line

    def negative(line):
        return line.replace("= ", "= -") if line.startswith("onoise_total_rshot ") else line

    def bare(line):
        return line.split("=")[0] if line.startswith("onoise_total_rpt ") else line

    for garble in (word, nan, negative, bare):
        with pytest.raises(contributors.NoiseTableError):
            contributors.device_noise(table(garble=garble))


def test_a_device_that_is_not_the_sum_of_its_generators_fails():
    def doubled(line):
        if line.startswith(f"onoise_total.m.xdut.xbias.xm4.{PFET}.id "):
            name, value = line.split(" = ")
            return f"{name} = {2 * float(value):.10e}"
        return line

    with pytest.raises(contributors.NoiseTableError):
        contributors.device_noise(table(garble=doubled))


def test_a_total_printed_twice_with_different_values_fails():
    text = table() + "onoise_total = 2.0e-04\n"
    with pytest.raises(contributors.NoiseTableError):
        contributors.device_noise(text)


def test_an_unknown_device_or_an_empty_group_fails():
    unknown = DEVICES + [(f"m.xdut.xnew.xm1.{NFET}", "none", 5.0)]
    total, powers = contributors.device_noise(table(devices=unknown))
    with pytest.raises(contributors.NoiseTableError):
        contributors.group_shares(total, powers)
    no_baseline = [device for device in DEVICES if device[1] != "baseline"]
    total, powers = contributors.device_noise(table(devices=no_baseline))
    with pytest.raises(contributors.NoiseTableError):
        contributors.group_shares(total, powers)
    with pytest.raises(contributors.NoiseTableError):
        contributors.group_of("m..xdut.xbias")


def test_shares_against_a_wrong_total_fail():
    total, powers = contributors.device_noise(table())
    with pytest.raises(contributors.NoiseTableError):
        contributors.group_shares(total * math.sqrt(2.0), powers)


# -----------------------------------------------------------------------------
# Drawn charge amplifier
# -----------------------------------------------------------------------------
FLAT_CSA = (Path(__file__).parent / "cases" / "flat_csa.spice").read_text()


def test_drawn_csa_finds_input_and_mf_by_their_nets():
    groups = {key: prefixes for key, _, prefixes in contributors.drawn_csa_groups(FLAT_CSA)}
    assert set(groups["input"]) - set(dict((k, p) for k, _, p in contributors.GROUPS)["input"]) \
        == {"xdut.xcsa.x7", "xdut.xcsa.x8"}
    assert {"xdut.xcsa.x3", "xdut.xcsa.x4", "xdut.xcsa.x5"} <= set(groups["mf_leakage"])
    # Mpz's chain ends on pz, the dummy and the continued card are not Mf
    for name in ("x0", "x1", "x2", "x6", "x12"):
        assert f"xdut.xcsa.{name}" not in groups["mf_leakage"]
    assert contributors.group_of("onoise_m.xdut.xcsa.x4.msky130_fd_pr__pfet_01v8",
                                 contributors.drawn_csa_groups(FLAT_CSA)) == "mf_leakage"
    assert contributors.group_of("onoise_m.xdut.xcsa.x1.msky130_fd_pr__pfet_01v8",
                                 contributors.drawn_csa_groups(FLAT_CSA)) == "csa_rest"


def test_schematic_csa_keeps_the_path_groups():
    netlist = (".subckt csa vdd vss in gate out pz vgf ib\n"
               "xamp vdd vss gate out ib csa_amp\n"
               "xfb in out out pz vgf csa_feedback\n.ends csa\n")
    assert contributors.drawn_csa_groups(netlist) is contributors.GROUPS


def test_drawn_csa_refuses_a_netlist_without_its_devices():
    with pytest.raises(contributors.NoiseTableError):
        contributors.drawn_csa_groups("* nothing\n")
    no_input = FLAT_CSA.replace("X7 fold gate", "X7 fold bias").replace("X8 vss gate", "X8 vss bias")
    with pytest.raises(contributors.NoiseTableError):
        contributors.drawn_csa_groups(no_input)
    no_mf = FLAT_CSA.replace("X3 in vgf", "X3 pz vgf")
    with pytest.raises(contributors.NoiseTableError):
        contributors.drawn_csa_groups(no_mf)
