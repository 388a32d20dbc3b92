"""Reading SPICE netlists as statements."""


class NetlistError(ValueError):
    """A netlist that cannot be read as statements."""


def statements(text):
    """Lines with their continuations joined; comments and blank lines kept."""
    out, last = [], None
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if last is None:
                raise NetlistError(f"continuation with nothing to continue: {line!r}")
            out[last] += " " + line[1:].strip()
        else:
            out.append(line)
            if line.strip() and not line.lstrip().startswith("*"):
                last = len(out) - 1
    return out
