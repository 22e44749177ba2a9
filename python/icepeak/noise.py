# =============================================================================
# noise.py  equivalent noise charge and false-trigger rate
# =============================================================================
"""ENC from integrated output noise and the transient gain, and Rice's rate."""

import math

ELECTRON = 1.602176634e-19


def enc_electrons(output_noise_volts_rms, gain_volts_per_electron):
    """Equivalent noise charge in electrons rms."""
    if not output_noise_volts_rms > 0 or not math.isfinite(output_noise_volts_rms):
        raise ValueError("output noise must be a positive finite voltage")
    if not gain_volts_per_electron > 0 or not math.isfinite(gain_volts_per_electron):
        raise ValueError("gain must be a positive finite voltage per electron")
    return output_noise_volts_rms / gain_volts_per_electron


def rice_rate(sigma_volts, threshold_volts, zero_crossing_rate_hz):
    """Upward crossings per second of a threshold by Gaussian noise."""
    if not sigma_volts > 0 or not zero_crossing_rate_hz > 0:
        raise ValueError("sigma and the crossing rate must be positive")
    return zero_crossing_rate_hz * math.exp(-threshold_volts ** 2 / (2 * sigma_volts ** 2))


def crr_rc_crossing_rate(tau_seconds):
    """Rice's f0 = sqrt(int f^2 S / int S) for a CR-RC-RC filter on white noise.

    |H|^2 = w^2 tau^2 / (1 + w^2 tau^2)^3, so int w^2 |H|^2 / int |H|^2 = 1 / (3 tau^2)
    and f0 = 1 / (2 pi tau sqrt(3)).
    """
    if not tau_seconds > 0:
        raise ValueError("tau must be positive")
    return 1.0 / (2 * math.pi * tau_seconds * math.sqrt(3))
