"""Load and current-density limits of the IHP SG13G2 I/O pads."""

__version__ = "0.1.0"


class CharacterisationError(RuntimeError):
    """A run, file or figure that the flow cannot use. Nothing downstream may default it."""
