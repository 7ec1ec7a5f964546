"""Threshold of each code."""

CODES = 16

# tap 4 + code of the 25-unit string from sig to vdd
SHARE_OFFSET = 4
SHARE_UNITS = 25


def threshold(code, idle_drop):
    """Threshold above the idle level of sig, as a share of the idle drop vdd - sig."""
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"code {code} is not one of 0 to {CODES - 1}")
    if not idle_drop > 0:
        raise ValueError(f"idle drop {idle_drop} V is not positive")
    return (SHARE_OFFSET + code) / SHARE_UNITS * idle_drop
