"""mextalk: crosstalk on macro input pins, from the closed-form coupled-line model."""

__version__ = "0.1.0"
