# =============================================================================
# test_noise_search.py  ENC, Rice rate and trim search
# =============================================================================
import math

import pytest

from icepeak import noise, search


def test_enc_divides_noise_by_gain():
    assert noise.enc_electrons(2.67e-3, 26.7e-6) == pytest.approx(100.0)


def test_enc_refuses_bad_inputs():
    for args in ((0.0, 26.7e-6), (1e-3, 0.0), (1e-3, -26.7e-6), (float("nan"), 1e-6)):
        with pytest.raises(ValueError):
            noise.enc_electrons(*args)


def test_rice_rate_at_zero_threshold_is_the_crossing_rate():
    assert noise.rice_rate(1e-3, 0.0, 4600.0) == pytest.approx(4600.0)


def test_rice_rate_at_four_sigma():
    assert noise.rice_rate(1e-3, 4e-3, 4600.0) == pytest.approx(4600.0 * math.exp(-8))


def test_crossing_rate_of_crrc2():
    # f0 = 1 / (2 pi tau sqrt 3): 3.68 kHz at tau 25 us
    assert noise.crr_rc_crossing_rate(25e-6) == pytest.approx(3675.5, rel=1e-3)


def test_trim_search_finds_the_nearest_code():
    table = {code: 4.0 + 0.3 * code for code in range(8)}
    code, value, runs = search.trim_search(table.__getitem__, 5.0)
    assert code == 3
    assert value == pytest.approx(4.9)
    assert len(runs) <= 5


def test_trim_search_at_the_ends():
    table = {code: 5.5 + 0.3 * code for code in range(8)}
    assert search.trim_search(table.__getitem__, 5.0)[0] == 0
    table = {code: 2.0 + 0.3 * code for code in range(8)}
    assert search.trim_search(table.__getitem__, 5.0)[0] == 7


def test_trim_search_refuses_a_falling_response():
    table = {code: 6.0 - 0.3 * code for code in range(8)}
    with pytest.raises(ValueError):
        search.trim_search(table.__getitem__, 5.0)
