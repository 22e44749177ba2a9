# =============================================================================
# test_readout.py  pedestal, held values and shaper peaks
# =============================================================================
import numpy as np
import pytest

from icepeak import readout, waves

VDD = 1.8


def bench(events, held, pedestal=0.45, glitch=None):
    """Waveforms of a clean read: pedestal sample, then hold and sample per event."""
    time = np.arange(0, 400e-6, 50e-9)
    hold = np.zeros_like(time)
    sample = np.zeros_like(time)
    adc = np.zeros_like(time)
    shaper = np.full_like(time, pedestal)
    windows = [(27e-6, 29e-6, pedestal)]
    for event, value in zip(events, held):
        hold[(time > event + 6e-6) & (time < event + 10e-6)] = VDD
        windows.append((event + 7e-6, event + 9e-6, pedestal + value))
        bump = (time - event) / 2.5e-6
        shaper += np.where(time > event, value * bump ** 2 * np.exp(2 - bump) / 4, 0)
    for start, end, level in windows:
        inside = (time >= start) & (time < end)
        sample[inside] = 1.0
        adc[inside] = level
        later = time >= end
        adc[later] = level
    if glitch is not None:
        sample[np.argmin(abs(time - glitch))] = 1.0
    return {"time": time, "hold": hold, "sample": sample, "adc": adc, "shaper": shaper}


def test_readout_subtracts_the_pedestal():
    columns = bench([100e-6, 250e-6], [0.8, 0.0267])
    result = readout.readout(columns, VDD, [100e-6, 250e-6])
    assert result.pedestal == pytest.approx(0.45)
    assert result.held == pytest.approx([0.8, 0.0267])


def test_readout_ignores_a_sample_glitch():
    columns = bench([100e-6], [0.5], glitch=200e-6)
    assert readout.readout(columns, VDD, [100e-6]).held == pytest.approx([0.5])


def test_readout_refuses_a_hold_it_did_not_cause():
    columns = bench([100e-6], [0.5])
    columns["hold"][(columns["time"] > 300e-6) & (columns["time"] < 301e-6)] = VDD
    with pytest.raises(waves.WaveError):
        readout.readout(columns, VDD, [100e-6])


def test_readout_refuses_a_missing_hold():
    columns = bench([100e-6, 250e-6], [0.5, 0.2])
    columns["hold"][columns["time"] > 200e-6] = 0
    with pytest.raises(waves.WaveError):
        readout.readout(columns, VDD, [100e-6, 250e-6])


def test_shaper_peaks_are_above_each_baseline():
    columns = bench([100e-6, 250e-6], [0.8, 0.0267])
    peaks = readout.shaper_peaks(columns, [100e-6, 250e-6])
    assert peaks == pytest.approx([0.8, 0.0267], rel=1e-3)


def test_shaper_peaks_against_the_pedestal_level():
    columns = bench([100e-6, 250e-6], [0.8, 0.0267])
    # a 2 mV baseline step between the pedestal read and the second event
    columns["shaper"][columns["time"] > 200e-6] += 2e-3
    result = readout.readout(columns, VDD, [100e-6, 250e-6])
    pedestal_referred = readout.shaper_peaks(columns, [100e-6, 250e-6], reference_time=result.pedestal_time)
    local = readout.shaper_peaks(columns, [100e-6, 250e-6])
    assert pedestal_referred == pytest.approx([0.8, 0.0287], rel=1e-3)
    assert local == pytest.approx([0.8, 0.0267], rel=1e-3)
