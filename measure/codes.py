"""Output codes from a ramp"""

from .table import BadInput


def sample_codes(times, bits, instants, high):
    """The code at each sampling instant, from the analog levels of DOUT[5:0] (bits[0] is the MSB)."""
    if len(bits) != 6:
        raise BadInput(f"{len(bits)} output bits, not 6")
    codes = []
    index = 0
    for instant in instants:
        if instant < times[0] or instant > times[-1]:
            raise BadInput(f"sampling instant {instant:.4g} s lies outside the run")
        while times[index + 1] < instant:
            index += 1
        code = 0
        for bit in bits:
            level = bit[index]
            if 0.2 * high < level < 0.8 * high:
                raise BadInput(f"an output bit is at {level:.3f} V at {instant:.4g} s, neither low nor high")
            code = 2 * code + (level >= 0.5 * high)
        codes.append(code)
    return codes


def codes_in_order(codes):
    """How many codes appear in ascending order before the first step that skips a code or goes down."""
    if not codes:
        raise BadInput("no codes")
    seen = 1
    for before, after in zip(codes, codes[1:]):
        if after == before:
            continue
        if after != before + 1:
            break
        seen += 1
    return seen
