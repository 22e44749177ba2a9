# =============================================================================
# search.py  peaking-time trim search
# =============================================================================
"""Pick the trim code whose peaking time lies nearest the target."""

CODES = range(8)


def trim_search(measure, target, codes=CODES, steps=3):
    """Binary search over codes for a peaking time that rises with the code.

    measure(code) returns a peaking time. At most steps + 1 codes are run;
    the nearest to target of those measured wins. Returns (code, value, runs).
    """
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to search")
    low, high = 0, len(codes) - 1
    runs = {}
    for _ in range(steps):
        if low > high:
            break
        middle = (low + high) // 2
        value = runs.setdefault(codes[middle], measure(codes[middle]))
        if value < target:
            low = middle + 1
        else:
            high = middle - 1
    for index in (low, high):
        if 0 <= index < len(codes) and codes[index] not in runs:
            runs[codes[index]] = measure(codes[index])
    if len(runs) < 2:
        raise ValueError("the search ran fewer than two codes")
    ordered = sorted(runs.items())
    values = [value for _, value in ordered]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError(f"peaking time does not rise with the code: {ordered}")
    code = min(runs, key=lambda key: abs(runs[key] - target))
    return code, runs[code], runs
