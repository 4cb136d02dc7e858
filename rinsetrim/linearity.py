"""Endpoint INL and DNL of the converter from measured code levels."""

import numpy as np


class LinearityError(ValueError):
    """Levels that cannot give a linearity figure."""


def endpoint_lsb(levels):
    """The LSB of the line through the first and last levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2:
        raise LinearityError("at least two code levels are needed")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if not lsb > 0:
        raise LinearityError("the last level is not above the first: the codes are in reversed order or the output is dead")
    return lsb


def inl_dnl(levels):
    """INL and DNL in LSB of consecutive code levels, against their endpoint line."""
    levels = np.asarray(levels, dtype=float)
    lsb = endpoint_lsb(levels)
    ideal = levels[0] + lsb * np.arange(levels.size)
    inl = (levels - ideal) / lsb
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def levels_from_units(unit_currents, segment_bits=4, binary_lsb=None):
    """Output level of every code of a segmented converter from its unit currents.

    unit_currents holds the 15 thermometer units in the order in which codes
    switch them on; binary_lsb, where given, holds the currents of the binary
    bits 1, 2, 4 and 8 (by default they are exact fractions of the mean unit).
    """
    units = np.asarray(unit_currents, dtype=float)
    lines = 2 ** segment_bits - 1
    if units.size != lines:
        raise LinearityError(f"{units.size} thermometer units, expected {lines}")
    if binary_lsb is None:
        binary_lsb = units.mean() / 2 ** segment_bits * 2 ** np.arange(segment_bits)
    binary_lsb = np.asarray(binary_lsb, dtype=float)
    codes = np.arange(2 ** (2 * segment_bits))
    msb = np.concatenate([[0.0], np.cumsum(units)])[codes >> segment_bits]
    lsb_bits = (codes[:, None] >> np.arange(segment_bits)) & 1
    return msb + lsb_bits @ binary_lsb


def msb_transition_inl(levels_by_code, full_scale=255, segment=16):
    """Largest endpoint |INL| on both sides of the MSB transitions.

    levels_by_code maps a code to its output level. Codes 0 and full_scale
    set the endpoint line; the figure is taken at codes 16 k - 1 and 16 k.
    """
    for needed in (0, full_scale):
        if needed not in levels_by_code:
            raise LinearityError(f"code {needed} was not measured, so there is no endpoint line")
    lsb = (levels_by_code[full_scale] - levels_by_code[0]) / full_scale
    if not lsb > 0:
        raise LinearityError("full scale is not above zero scale: the codes are in reversed order or the output is dead")
    codes = [code for k in range(1, full_scale // segment + 1) for code in (segment * k - 1, segment * k) if code < full_scale]
    missing = [code for code in codes if code not in levels_by_code]
    if missing:
        raise LinearityError(f"codes {missing} were not measured")
    inl = {code: (levels_by_code[code] - levels_by_code[0] - code * lsb) / lsb for code in codes}
    return max(abs(value) for value in inl.values()), inl
