KNOWN = set("01")
UNKNOWN = set("xXzZuUwW-")


def unknown_bits(value):
    """Bits of a printed logic value that are neither 0 nor 1."""
    text = str(value).strip()
    if not text:
        raise ValueError("empty logic value")
    strange = set(text) - KNOWN - UNKNOWN
    if strange:
        raise ValueError(f"logic value {text!r} holds {''.join(sorted(strange))!r}")
    return sum(1 for bit in text if bit in UNKNOWN)


def unknown_outputs(values):
    """Unknown bits over a mapping of output name to printed value."""
    if not values:
        raise ValueError("no outputs to check")
    return sum(unknown_bits(value) for value in values.values())
