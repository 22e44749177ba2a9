# =============================================================================
# search.py  peaking-time trim search
# =============================================================================
"""Pick the trim code whose peaking time lies nearest the target."""

import math

CODES = range(8)


def trim_search(measure, target, segments, codes=CODES, start=3):
    """Search for the code whose peaking time lies nearest the target.

    A peaking time goes with the time constants, and so with the segment
    count of the divided resistors, segments(code). The start code is run
    first; its time, scaled by the segment counts, predicts the code to run
    next. The search then steps one code at a time towards the target until
    two neighbouring codes lie on either side of it, or it reaches an end of
    the codes. measure(code) returns the peaking time of one code. Returns
    (code, value, runs), runs holding
    the codes run in the order they ran. Times that do not rise with the
    code are refused.
    """
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to search")
    if start not in codes:
        raise ValueError(f"start code {start} is not among the codes")
    runs = {}

    def run(code):
        value = measure(code)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"peaking time of code {code} is not a finite number: {value!r}")
        runs[code] = value

    run(start)
    predicted = min(codes, key=lambda code: abs(runs[start] * segments(code) / segments(start) - target))
    if predicted not in runs:
        run(predicted)
    for _ in codes:
        code = min(runs, key=lambda key: abs(runs[key] - target))
        index = codes.index(code)
        step = -1 if runs[code] > target else 1
        if not 0 <= index + step < len(codes):
            break
        neighbour = codes[index + step]
        if neighbour in runs and (runs[neighbour] - target) * (runs[code] - target) <= 0:
            break
        if neighbour in runs:
            raise ValueError(f"peaking time does not rise with the code: {sorted(runs.items())}")
        run(neighbour)

    ordered = sorted(runs.items())
    values = [value for _, value in ordered]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError(f"peaking time does not rise with the code: {ordered}")
    code = min(runs, key=lambda key: abs(runs[key] - target))
    return code, runs[code], runs
