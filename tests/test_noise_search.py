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


def segments(code):
    return 11 + code


def recorder(table):
    """measure() over a table of peaking times, keeping the calls it got."""
    calls = []

    def measure(code):
        calls.append(code)
        return table[code]

    return measure, calls


def test_trim_search_finds_the_nearest_code_in_two_runs():
    # 4.39, 4.79 and 5.12 us at codes 1 to 3 (tt): code 3 is run, predicts 3,
    # and code 2 closes the bracket
    table = {0: 4.0, 1: 4.39, 2: 4.79, 3: 5.12, 4: 5.5, 5: 5.9, 6: 6.3, 7: 6.7}
    measure, calls = recorder(table)
    code, value, runs = search.trim_search(measure, 5.0, segments)
    assert (code, value) == (3, 5.12)
    assert list(runs) == [3, 2] and calls == [3, 2]
    table[3] = 5.25
    assert search.trim_search(recorder(table)[0], 5.0, segments)[0] == 2


def test_trim_search_follows_the_prediction_from_the_start_code():
    # times in proportion to the segments: 5 us lies at 17.5 segments, between
    # codes 6 (4.91) and 7 (5.19); the prediction runs code 6, then code 7
    table = {code: 0.2886 * segments(code) for code in range(8)}
    measure, calls = recorder(table)
    code, _, runs = search.trim_search(measure, 5.0, segments)
    assert code == 6 and list(runs) == [3, 6, 7]
    # the same times a tenth slow: code 3 is 4.49, prediction 15.6 segments
    table = {code: 0.3205 * segments(code) for code in range(8)}
    code, _, runs = search.trim_search(recorder(table)[0], 5.0, segments)
    assert code == 5 and sorted(runs) == [3, 4, 5]


def test_trim_search_steps_on_when_the_prediction_falls_short():
    # uneven steps: every target between and beyond the codes ends on the
    # nearest code, with the two codes around the target run
    table = {code: 3.9 + 0.25 * code + 0.02 * code * code for code in range(8)}
    values = sorted(table.values())
    targets = [values[0] - 1, values[-1] + 1] + [value + delta for value in values for delta in (-0.05, 0.07)]
    for target in targets:
        code, value, runs = search.trim_search(recorder(table)[0], target, segments)
        nearest = min(table, key=lambda key: abs(table[key] - target))
        assert code == nearest and value == table[nearest]
        below = [key for key in runs if runs[key] <= target]
        above = [key for key in runs if runs[key] >= target]
        assert (not below and 0 in runs) or (not above and 7 in runs) or \
            min(above) - max(below) <= 1


def test_trim_search_at_the_ends():
    table = {code: 5.5 + 0.3 * code for code in range(8)}
    assert search.trim_search(recorder(table)[0], 5.0, segments)[0] == 0
    table = {code: 2.0 + 0.3 * code for code in range(8)}
    assert search.trim_search(recorder(table)[0], 5.0, segments)[0] == 7


def test_trim_search_refuses_a_falling_response():
    table = {code: 6.0 - 0.3 * code for code in range(8)}
    with pytest.raises(ValueError):
        search.trim_search(recorder(table)[0], 5.0, segments)
    # a dip between the codes it runs
    table = {0: 4.0, 1: 4.39, 2: 5.3, 3: 5.12, 4: 5.5, 5: 5.9, 6: 6.3, 7: 6.7}
    with pytest.raises(ValueError):
        search.trim_search(recorder(table)[0], 5.0, segments)


def test_trim_search_refuses_missing_or_garbled_times():
    table = {code: 4.0 + 0.3 * code for code in range(8)}
    with pytest.raises(ValueError):
        search.trim_search(lambda code: None, 5.0, segments)
    with pytest.raises(ValueError):
        search.trim_search(lambda code: float("nan"), 5.0, segments)
    with pytest.raises(ValueError):
        search.trim_search(lambda code: "5.0", 5.0, segments)
    with pytest.raises(ValueError):
        search.trim_search(recorder(table)[0], 5.0, segments, codes=[])
    with pytest.raises(ValueError):
        search.trim_search(recorder(table)[0], 5.0, segments, start=9)
