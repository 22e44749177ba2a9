# =============================================================================
# search.py  peaking-time trim search
# =============================================================================
"""Pick the trim code whose peaking time lies nearest the target."""

import math

CODES = range(8)


def _wanted(known, target, codes, steps):
    """Next code the binary search asks for, or None once it has all it needs.

    The search halves the codes steps times, then measures both codes
    around the target. known maps codes to peaking times measured so far.
    """
    low, high = 0, len(codes) - 1
    for _ in range(steps):
        if low > high:
            break
        middle = (low + high) // 2
        if codes[middle] not in known:
            return codes[middle]
        if known[codes[middle]] < target:
            low = middle + 1
        else:
            high = middle - 1
    for index in (low, high):
        if 0 <= index < len(codes) and codes[index] not in known:
            return codes[index]
    return None


def _lookahead(known, target, codes, steps, count):
    """Up to count codes that the search may ask for next, the one it needs first.

    Each unknown answer is tried both ways (below and above the target),
    level by level, so a batch covers the next rounds of the search.
    """
    wanted, guesses = [], [dict(known)]
    while guesses and len(wanted) < count:
        guess = guesses.pop(0)
        code = _wanted(guess, target, codes, steps)
        if code is None:
            continue
        if code not in wanted:
            wanted.append(code)
        guesses += [{**guess, code: -math.inf}, {**guess, code: math.inf}]
    return wanted


def trim_search(measure, target, codes=CODES, steps=3, batch=1):
    """Binary search over codes for a peaking time that rises with the code.

    measure(list of codes) returns their peaking times in the same order,
    and may run them side by side. Each call holds the code the search needs
    next and, up to batch codes in all, those it may need after it, so the
    search takes fewer rounds. The codes it then does not use only join the
    check that the time rises with the code. At most steps + 1 codes are
    used, and the nearest to target of those wins. Returns (code, value,
    runs), runs holding the codes used in the order the search used them.
    """
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to search")
    if batch < 1:
        raise ValueError("batch must be at least 1")
    measured = {}
    while True:
        wanted = _lookahead(measured, target, codes, steps, batch)
        if not wanted:
            break
        values = list(measure(wanted))
        if len(values) != len(wanted):
            raise ValueError(f"{len(values)} peaking times for {len(wanted)} codes")
        for code, value in zip(wanted, values):
            if not math.isfinite(value):
                raise ValueError(f"peaking time of code {code} is not finite: {value}")
            measured[code] = value

    runs = {}
    while (code := _wanted(runs, target, codes, steps)) is not None:
        runs[code] = measured[code]
    if len(runs) < 2:
        raise ValueError("the search ran fewer than two codes")
    ordered = sorted(measured.items())
    values = [value for _, value in ordered]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError(f"peaking time does not rise with the code: {ordered}")
    code = min(runs, key=lambda key: abs(runs[key] - target))
    return code, runs[code], runs
