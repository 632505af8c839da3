"""Characterisation of the cells on their extracted netlists, and the Liberty and Verilog views."""

from pathlib import Path


class CharacteriseError(RuntimeError):
    pass


def write_whole(path, text):
    """Writes a view under a .part name and renames it, so that a reader never sees half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    temporary.replace(path)
