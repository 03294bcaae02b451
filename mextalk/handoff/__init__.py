"""The hand-off of use case 4: a bus's SPEF and each macro pin's glitch and push-out table."""


class HandoffError(ValueError):
    """A bus case, record or figure the hand-off can't use; it writes nothing."""
