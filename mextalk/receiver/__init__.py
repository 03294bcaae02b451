"""The macro's receiver: each input pin traced to its first stage, measured in ngspice."""

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"


class ReceiverError(RuntimeError):
    pass
