class DelayError(Exception):
    """A delay that the calculator refuses to give, told in one line."""
