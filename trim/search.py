# ------------------------------------------------------------------------
# search.py   trim code search on measured output offsets
# ------------------------------------------------------------------------
"""Successive approximation over the trim word, then the better neighbour.

The measure is the output offset (out - vref) in volts at a given code. It
rises with the code, so a code whose offset is still at or below zero keeps
its bit. Six sign decisions stop at the last code below the crossing, which
can leave up to a whole step. The two codes around the crossing are then
compared and the one with the smaller magnitude is kept.
"""


class SearchError(Exception):
    pass


def search(measure, bits=6):
    """Return (code, offsets), where offsets maps every code measured to its offset."""
    offsets = {}

    def offset_at(code):
        if code not in offsets:
            offsets[code] = float(measure(code))
        return offsets[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if offset_at(trial) <= 0:
            code = trial

    # better of the two codes around the crossing
    candidates = [code] if code == (1 << bits) - 1 else [code, code + 1]
    best = min(candidates, key=lambda candidate: (abs(offset_at(candidate)), candidate))
    return best, offsets


def input_referred(offset_volts, gain):
    """Output offset divided by the gain measured for the same word."""
    if not gain > 0:
        raise SearchError(f"measured gain {gain!r} is not positive")
    return offset_volts / gain
