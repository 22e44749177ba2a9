# =============================================================================
# test_crossing.py  header of a crossing run
# =============================================================================
import importlib.util
from pathlib import Path

import pytest

from icepeak import spice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "crossing.py"
KIT = "/opt/pdk/sky130A/libs.tech/combined"

HEADER = f"""* fast_hot
.param mismatch_factor=1
.include {KIT}/continuous/parameters_fet_ff.spice
.include {KIT}/continuous/parameters_res_low.spice
.include {KIT}/continuous/parameters_cap_low.spice
.include {KIT}/continuous/models_resistors.spice
.include {KIT}/corners/ff.spice
.include {KIT}/rescap/res_low__cap_low.spice
.include {KIT}/rescap/res_low__cap_low__lin.spice
.option seed=1 gmin=1e-15 abstol=1e-16
.temp 70
.param vdd=1.89
"""


@pytest.fixture(scope="module")
def crossing():
    spec = importlib.util.spec_from_file_location("crossing", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_supply_temperature_and_passives_replaced(crossing):
    text = crossing.crossing_header(HEADER, "1.71", "70", "typical")
    assert ".param vdd=1.71\n" in text
    assert ".temp 70\n" in text
    assert "parameters_res_nom.spice" in text
    assert "parameters_cap_nom.spice" in text
    assert "rescap/res_typical__cap_typical.spice" in text
    assert "rescap/res_typical__cap_typical__lin.spice" in text
    assert "_low" not in text


def test_process_kept(crossing):
    text = crossing.crossing_header(HEADER, "1.8", "27", "high")
    assert "parameters_fet_ff.spice" in text
    assert "corners/ff.spice" in text
    assert "rescap/res_high__cap_high__lin.spice" in text


def test_header_without_supply_fails(crossing):
    with pytest.raises(spice.SpiceError, match="supply"):
        crossing.crossing_header(HEADER.replace(".param vdd=1.89\n", ""), "1.71", "70", "typical")
