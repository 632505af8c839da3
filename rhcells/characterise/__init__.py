"""Characterisation of the cells on their extracted netlists, and the Liberty and Verilog views."""


class CharacteriseError(RuntimeError):
    pass
