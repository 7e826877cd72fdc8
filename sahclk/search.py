"""The calibration searches of the logic, replayed on measured frequencies."""

import math


class SearchError(ValueError):
    """A search that cannot end where the circuit needs it."""


def counts(ratio, window):
    """Counts that a window of `window` reference cycles can give for feedback at ratio times the reference.

    The count is floor(window * ratio + phase) for a starting phase in [0, 1),
    so it takes two values unless window * ratio is whole.
    """
    if not (math.isfinite(ratio) and ratio > 0):
        raise ValueError(f"the frequency ratio must be positive and finite, not {ratio}")
    product = window * ratio
    low = math.floor(product)
    return (low,) if product == low else (low, low + 1)


def reachable_codes(ratio_of_code, window=64, target=64, bits=6):
    """Every code that a calibration search can end on, over all starting phases.

    Both searches, divider trim and oscillator band, are binary searches for
    the lowest code whose count reaches the target: the middle of the range is
    counted, and the range keeps its lower half when the count reaches the
    target, else its upper half. ratio_of_code gives the counted frequency
    over the reference for a code.
    """
    ends = set()
    visited = {}

    def ratio(code):
        if code not in visited:
            visited[code] = ratio_of_code(code)
        return visited[code]

    def walk(low, high):
        if low == high:
            ends.add(low)
            return
        middle = (low + high) // 2
        for count in counts(ratio(middle), window):
            if count >= target:
                walk(low, middle)
            else:
                walk(middle + 1, high)

    walk(0, 2 ** bits - 1)
    return sorted(ends), visited


def lowest_code(ratio_of_code, window=64, target=64, bits=6):
    """The code the search ends on when every count rounds down (starting phase 0)."""
    low, high = 0, 2 ** bits - 1
    while low < high:
        middle = (low + high) // 2
        if counts(ratio_of_code(middle), window)[0] >= target:
            high = middle
        else:
            low = middle + 1
    return low
