"""dial-load: rebuild ASAP7 driver timing from BSIM-CMG simulation in ngspice."""
__version__ = "0.1.0"
