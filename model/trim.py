"""Sense-amplifier trim search, as the controller runs it, on an amplifier with a given offset."""

import math


def decide(offset_mv, code, lsb_mv):
    """One dummy read at zero input: 1 when the amplifier leans to DL. A sign bit of 1 pulls toward DLB."""
    sign, magnitude = code >> 4 & 1, code & 0xF
    residual = offset_mv - (1 if sign else -1) * magnitude * lsb_mv
    return int(residual > 0)


def search(offset_mv, lsb_mv):
    """The five-bit code the controller settles on: sign at code zero, then magnitude bits from the MSB down."""
    if not (math.isfinite(offset_mv) and math.isfinite(lsb_mv)) or lsb_mv <= 0:
        raise ValueError(f"offset {offset_mv} mV and LSB {lsb_mv} mV must be finite, with a positive LSB")
    sign = decide(offset_mv, 0, lsb_mv)
    magnitude = 0
    for bit in (8, 4, 2, 1):
        trial = magnitude | bit
        if decide(offset_mv, sign << 4 | trial, lsb_mv) == sign:
            magnitude = trial
    return sign << 4 | magnitude


def residual(offset_mv, code, lsb_mv):
    """The offset left after trim."""
    sign, magnitude = code >> 4 & 1, code & 0xF
    return offset_mv - (1 if sign else -1) * magnitude * lsb_mv
