"""Searches used by the tuning and trim procedure."""


class SearchError(RuntimeError):
    pass


def solve_rising(function, low, high, target, tolerance, max_count):
    """Input at which a rising function reaches target, by the Illinois form of regula falsi.

    Returns (input, value, count). Fails when target is not bracketed by low and
    high or when max_count evaluations do not reach the tolerance.
    """
    f_low, f_high = function(low) - target, function(high) - target
    count = 2
    if f_low > 0 or f_high < 0:
        raise SearchError(f"target {target:g} not between {f_low + target:g} and {f_high + target:g}")
    if abs(f_low) <= tolerance:
        return low, f_low + target, count
    if abs(f_high) <= tolerance:
        return high, f_high + target, count

    # take Illinois steps, halving the stale side's value
    side = 0
    while count < max_count:
        point = low - f_low * (high - low) / (f_high - f_low)
        value = function(point) - target
        count += 1
        if abs(value) <= tolerance:
            return point, value + target, count
        if value < 0:
            low, f_low = point, value
            if side == -1:
                f_high *= 0.5
            side = -1
        else:
            high, f_high = point, value
            if side == 1:
                f_low *= 0.5
            side = 1
    raise SearchError(f"no input within {tolerance:g} of {target:g} after {max_count} evaluations")


def nearest_code(inverse_q, codes, target_q):
    """Code whose Q is nearest target_q, for 1/Q falling with the code.

    inverse_q(code) gives 1/Q; a negative value means a code past the onset of
    oscillation, which never counts as near. Returns (code, q, evaluated).
    """
    codes = sorted(codes)
    if not codes:
        raise SearchError("no codes to search")
    seen = {}

    def value(code):
        if code not in seen:
            seen[code] = inverse_q(code)
        return seen[code]

    # bisect for the first code whose 1/Q is at or below the target's
    target = 1.0 / target_q
    low, high = 0, len(codes)
    while low < high:
        middle = (low + high) // 2
        if value(codes[middle]) > target:
            low = middle + 1
        else:
            high = middle

    # compare the two codes on either side of the target
    candidates = [codes[index] for index in (low - 1, low) if 0 <= index < len(codes)]
    best = None
    for code in candidates:
        inverse = value(code)
        if inverse <= 0:
            continue
        distance = abs(1.0 / inverse - target_q)
        if best is None or distance < best[0]:
            best = (distance, code)
    if best is None:
        raise SearchError("every candidate code is past the onset of oscillation")
    return best[1], 1.0 / seen[best[1]], dict(seen)
