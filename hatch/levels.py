import math

TOP = 59
WINDOWED = range(0, 40)
CONTINUOUS = range(40, TOP + 1)
C_FLY = 50e-12                     # both flying capacitors
F_LAW = (0.077e6, 1.116)           # first guess of f(FC) = F0 * STEP ** FC; the PCE bench measures its corner's own


def codes(level):
    """(FC, WC, SEG) of a level, as rtl/hatch_ctrl.sv's level table."""
    if not 0 <= level <= TOP:
        raise ValueError(f"level {level} outside 0..{TOP}")
    if level in WINDOWED:
        return level + 4, 0b11, 0b01
    return level + 4, 0b00, 0b11


def guess_frequency(code):
    return F_LAW[0] * F_LAW[1] ** code


def guess_code(frequency):
    return math.log(frequency / F_LAW[0]) / math.log(F_LAW[1])
