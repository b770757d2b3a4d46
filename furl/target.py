# ----------------------------------------------------------------------------
# target.py    converter resolution from the pressure span
# ----------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass

# Table 6.1 of "Systematic design of analog low-power circuits in CMOS
# using a capacitive sensor readout"
LOW_MBAR = 746.48
HIGH_MBAR = 1279.68
LSB_MBAR = 1.333

# Step counts this close to a whole number are taken as whole, because
# 533.2 / 1.333 comes out as 400.00000000000006 in floating point.
WHOLE_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Resolution:
    low_mbar: float
    high_mbar: float
    span_mbar: float
    lsb_mbar: float
    steps: int
    levels: int
    bits: float
    converter_bits: int

    @property
    def rsd_cycles(self):
        return self.converter_bits - 1


def number(label, value):
    if isinstance(value, bool):
        raise ValueError(f"{label} is not a number: {value!r}")
    try:
        result = float(value.strip() if isinstance(value, str) else value)
    except (TypeError, ValueError):
        raise ValueError(f"{label} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise ValueError(f"{label} is not a finite number: {value!r}")
    return result


def resolution(low_mbar, high_mbar, lsb_mbar):
    low = number("low pressure", low_mbar)
    high = number("high pressure", high_mbar)
    lsb = number("LSB", lsb_mbar)
    if lsb <= 0:
        raise ValueError(f"LSB must be positive, got {lsb} mbar")
    if high <= low:
        raise ValueError(f"span must be positive, got {low} to {high} mbar")

    span = high - low
    ratio = span / lsb
    if not math.isfinite(ratio):
        raise ValueError(f"span of {span} mbar holds too many LSBs of {lsb} mbar")

    # A part of an LSB left at the top of the span still needs its own
    # code, so the step count is rounded up.
    whole = round(ratio)
    steps = whole if abs(ratio - whole) <= WHOLE_TOLERANCE else math.ceil(ratio)
    levels = steps + 1

    return Resolution(low_mbar=low,
                      high_mbar=high,
                      span_mbar=span,
                      lsb_mbar=lsb,
                      steps=steps,
                      levels=levels,
                      bits=math.log2(levels),
                      converter_bits=(levels - 1).bit_length())


def report(result):
    rows = [
        ("pressure span",  f"{result.low_mbar:g} to {result.high_mbar:g} mbar ({result.span_mbar:.3f} mbar)"),
        ("LSB",            f"{result.lsb_mbar:g} mbar"),
        ("LSB steps",      f"{result.steps}"),
        ("levels",         f"{result.levels}"),
        ("bits",           f"{result.bits:.3f}"),
        ("converter bits", f"{result.converter_bits}"),
        ("RSD cycles",     f"{result.rsd_cycles}, plus the sampling cycle"),
    ]
    return "\n".join(f"{label:<16}{value}" for label, value in rows)


def main(arguments):
    if len(arguments) not in (0, 3):
        print("usage: python3 -m furl.target [LOW_MBAR HIGH_MBAR LSB_MBAR]", file=sys.stderr)
        return 2
    low, high, lsb = arguments or (LOW_MBAR, HIGH_MBAR, LSB_MBAR)
    try:
        result = resolution(low, high, lsb)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
