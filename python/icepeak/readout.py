# =============================================================================
# readout.py  ADC samples and holds of one transient bench
# =============================================================================
"""Turn the bench waveforms into pedestal, held values and shaper peaks."""

from dataclasses import dataclass

from . import waves


@dataclass
class Readout:
    pedestal: float
    pedestal_time: float
    held: list
    holds: list
    samples: list


MIN_WINDOW = 0.5e-6
SETTLED = 50e-9


def sample_windows(columns):
    """(start, end) of each sample window of at least MIN_WINDOW."""
    time = columns["time"]
    starts = waves.rising_edges(time, columns["sample"], 0.5)
    ends = waves.falling_edges(time, columns["sample"], 0.5)
    windows = []
    for end in ends:
        start = max((edge for edge in starts if edge < end), default=None)
        if start is not None and end - start >= MIN_WINDOW:
            windows.append((start, end))
    return windows


def read_samples(columns, windows=None):
    """ADC value just before the end of each sample window."""
    if windows is None:
        windows = sample_windows(columns)
    return [waves.value_at(columns["time"], columns["adc"], end - SETTLED) for _, end in windows]


def readout(columns, vdd, events):
    """Pedestal from the first sample; one held value for each event.

    The first sample window must precede the first event. Every event must
    raise hold exactly once, between it and the next event, and be followed
    by one sample; otherwise the bench saw a hold it did not cause, or
    missed one, and WaveError is raised.
    """
    time = columns["time"]
    holds = waves.rising_edges(time, columns["hold"], vdd / 2)
    windows = sample_windows(columns)
    ends = [end for _, end in windows]
    samples = read_samples(columns, windows)
    if not events:
        raise waves.WaveError("no events")
    if not ends or ends[0] >= events[0]:
        raise waves.WaveError("no pedestal sample before the first event")
    if len(holds) != len(events):
        raise waves.WaveError(f"{len(holds)} holds for {len(events)} events")
    bounds = list(events[1:]) + [time[-1]]
    held = []
    for event, hold, bound in zip(events, holds, bounds):
        if not event < hold < bound:
            raise waves.WaveError(f"hold at {hold:.4g} s does not belong to the event at {event:.4g} s")
        after = [index for index, end in enumerate(ends) if hold < end < bound]
        if len(after) != 1:
            raise waves.WaveError(f"{len(after)} samples after the hold at {hold:.4g} s")
        held.append(samples[after[0]] - samples[0])
    return Readout(samples[0], ends[0], held, holds, samples)


def shaper_peaks(columns, events, reference_time=None, baseline_before=1e-6):
    """Shaper peak of each event above a reference level.

    With reference_time, the level is the shaper output at that time (the
    pedestal read), so that the peak and the held value minus the pedestal
    share one zero. Without it, each peak is taken above the shaper output
    just before its own event.
    """
    time = columns["time"]
    bounds = list(events[1:]) + [time[-1]]
    peaks = []
    for event, bound in zip(events, bounds):
        when = reference_time if reference_time is not None else event - baseline_before
        base = waves.value_at(time, columns["shaper"], when)
        _, top = waves.peak(time, columns["shaper"], event, bound)
        peaks.append(top - base)
    return peaks
