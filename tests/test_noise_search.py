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


def one_by_one(table):
    return lambda codes: [table[code] for code in codes]


def test_trim_search_finds_the_nearest_code():
    table = {code: 4.0 + 0.3 * code for code in range(8)}
    code, value, runs = search.trim_search(one_by_one(table), 5.0)
    assert code == 3
    assert value == pytest.approx(4.9)
    assert len(runs) <= 5


def test_trim_search_at_the_ends():
    table = {code: 5.5 + 0.3 * code for code in range(8)}
    assert search.trim_search(one_by_one(table), 5.0)[0] == 0
    table = {code: 2.0 + 0.3 * code for code in range(8)}
    assert search.trim_search(one_by_one(table), 5.0)[0] == 7


def test_trim_search_refuses_a_falling_response():
    table = {code: 6.0 - 0.3 * code for code in range(8)}
    with pytest.raises(ValueError):
        search.trim_search(one_by_one(table), 5.0)


def sequential(table, target):
    """The binary search one code at a time, as a reference."""
    low, high, runs = 0, 7, {}
    for _ in range(3):
        if low > high:
            break
        middle = (low + high) // 2
        runs.setdefault(middle, table[middle])
        low, high = (middle + 1, high) if runs[middle] < target else (low, middle - 1)
    for index in (low, high):
        if 0 <= index <= 7 and index not in runs:
            runs[index] = table[index]
    return min(runs, key=lambda key: abs(runs[key] - target)), runs


def test_batched_search_matches_the_sequential_one_in_two_rounds():
    # uneven steps, the target between every pair of codes and beyond both ends
    table = {code: 3.9 + 0.25 * code + 0.02 * code * code for code in range(8)}
    values = sorted(table.values())
    targets = [values[0] - 1, values[-1] + 1] + [value + delta for value in values for delta in (-0.05, 0.07)]
    for target in targets:
        rounds = []

        def measure(codes):
            rounds.append(list(codes))
            return [table[code] for code in codes]

        code, value, runs = search.trim_search(measure, target, batch=3)
        expected_code, expected_runs = sequential(table, target)
        assert code == expected_code and value == table[code]
        assert list(runs.items()) == list(expected_runs.items())
        assert len(rounds) <= 2 and all(len(batch) <= 3 for batch in rounds)
        assert rounds[0][0] == 3


def test_batched_search_takes_the_nearer_of_the_two_codes_around_the_target():
    # 4.39, 4.79 and 5.12 us at codes 1 to 3 pick code 3; moved down, code 2
    table = {0: 4.0, 1: 4.39, 2: 4.79, 3: 5.12, 4: 5.5, 5: 5.9, 6: 6.3, 7: 6.7}
    code, _, runs = search.trim_search(one_by_one(table), 5.0, batch=3)
    assert code == 3 and sorted(runs) == [1, 2, 3]
    table[3] = 5.25
    assert search.trim_search(one_by_one(table), 5.0, batch=3)[0] == 2


def test_batched_search_checks_the_codes_it_does_not_use():
    # code 5 is measured ahead and falls below code 3: refused
    table = {0: 4.0, 1: 4.39, 2: 4.79, 3: 5.12, 4: 5.5, 5: 5.0, 6: 6.3, 7: 6.7}
    with pytest.raises(ValueError):
        search.trim_search(one_by_one(table), 5.0, batch=3)


def test_trim_search_refuses_missing_or_garbled_times():
    table = {code: 4.0 + 0.3 * code for code in range(8)}
    with pytest.raises(ValueError):
        search.trim_search(lambda codes: [table[code] for code in codes][:-1], 5.0, batch=3)
    with pytest.raises(ValueError):
        search.trim_search(lambda codes: [float("nan")] * len(codes), 5.0, batch=3)
    with pytest.raises(ValueError):
        search.trim_search(one_by_one(table), 5.0, batch=0)
    with pytest.raises(ValueError):
        search.trim_search(one_by_one(table), 5.0, codes=[])
