"""SPICE deck and Tcl templates (package data). Fill-ins are written @NAME@ so that
SPICE's $& and Tcl's $ never collide with the template syntax."""
from __future__ import annotations

import re
from importlib import resources
from pathlib import Path


def render(template: str, **values: str) -> str:
    text = resources.files(__package__).joinpath(template).read_text()
    missing = set(re.findall(r"@([A-Z][A-Z0-9_]*)@", text)) - set(values)
    if missing:
        raise KeyError(f"template {template} needs {sorted(missing)}")
    return re.sub(r"@([A-Z][A-Z0-9_]*)@", lambda m: str(values[m.group(1)]), text)


def deck_path(name: str) -> Path:
    """Where a template lies, for a Tcl `source` of a shared piece (e.g. design_dump.tcl)."""
    return Path(str(resources.files(__package__).joinpath(name)))
