class WireError(Exception):
    """A stack, cross-section, mesh or solve that can't give a capacitance."""
