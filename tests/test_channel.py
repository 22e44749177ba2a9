# =============================================================================
# test_channel.py  transient settings of the channel event runs
# =============================================================================
import pytest

from icepeak import channel


def test_event_transient_states_gear_and_its_largest_step(monkeypatch):
    monkeypatch.delenv(channel.STEP_SCALE, raising=False)
    assert channel.transient(0).splitlines() == [".option method=gear", ".tran 2e-08 1.85e-05 0 2e-08"]
    assert channel.transient(1).splitlines() == [".option method=gear", ".tran 1.6e-07 0.000106 0 1.6e-07"]


def test_step_scale_halves_both_steps(monkeypatch):
    monkeypatch.setenv(channel.STEP_SCALE, "0.5")
    assert channel.transient(0).splitlines()[1] == ".tran 1e-08 1.85e-05 0 1e-08"
    assert channel.transient(1).splitlines()[1] == ".tran 8e-08 0.000106 0 8e-08"


def test_step_scale_refuses_a_coarser_or_garbled_value(monkeypatch):
    for raw in ("2", "0", "-0.5", "nan", "inf", "half", ""):
        monkeypatch.setenv(channel.STEP_SCALE, raw)
        with pytest.raises(ValueError):
            channel.transient(0)
