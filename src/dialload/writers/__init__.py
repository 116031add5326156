"""Writers, one format each: Liberty (and later SPEF, SDF). Atomic: temp file + rename.
Also the one check that an output folder can be written, made before anything is simulated."""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

from ..errors import DialLoadError


def writable_dir(path: Path, what: str, _named: Path | None = None) -> Path:
    """`path` is a folder this process can create files in, or can create: checked by making
    (and removing) a probe folder in it or in its nearest existing parent, so nothing is left
    behind and root's permissions are no exception (chmod does not stop root; a file on the
    way or a read-only mount does). One line naming the option and the reason otherwise."""
    path = Path(path)
    named = path if _named is None else Path(_named)
    probe_in = path
    while not probe_in.exists():
        if probe_in.is_symlink():          # a dangling link: nothing can be made through it
            raise DialLoadError(f"cannot write {what} {named}: {probe_in} is a broken link")
        if probe_in.parent == probe_in:
            break
        probe_in = probe_in.parent
    if not probe_in.is_dir():
        where = "it" if probe_in == named else str(probe_in)
        raise DialLoadError(f"cannot write {what} {named}: {where} is a file, not a folder")
    try:
        os.rmdir(tempfile.mkdtemp(prefix=".dialload_probe_", dir=probe_in))
    except OSError as exc:
        raise DialLoadError(f"cannot write {what} {named}: nothing can be created in {probe_in} "
                            f"({exc.strerror or exc})") from None
    return path


def writable_file(path: Path, what: str) -> Path:
    """A file to be written: its folder writable (writable_dir) and the name not a folder."""
    path = Path(path)
    if path.is_dir():
        raise DialLoadError(f"cannot write {what} {path}: it is a folder")
    writable_dir(path.parent, what, path)
    return path


def _replace_atomic(path: Path, fill, mode: str = "w") -> Path:
    """Write through `fill(handle)` into a temp file of its own beside `path` and rename:
    a failed run never leaves half a file, an earlier good file stays whole until the new
    one is complete, and two runs writing the same file never share a temp file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(fd, mode) as handle:
            fill(handle)
        os.chmod(tmp, 0o644)   # mkstemp makes 0600; a library is for others to read
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


def write_atomic(path: Path, text: str) -> Path:
    """Write next to the target and rename, so a failed run never leaves half a file."""
    return _replace_atomic(path, lambda handle: handle.write(text))


def save_figure(fig, png: Path, dpi: int = 80) -> Path:
    """A matplotlib figure to PNG, atomically, and closed (reports make many)."""
    import matplotlib.pyplot as plt
    try:
        return _replace_atomic(png, lambda handle: fig.savefig(handle, dpi=dpi, format="png"), "wb")
    finally:
        plt.close(fig)


def write_pickle(path: Path, obj) -> Path:
    """Raw results under build/ (never committed), atomically."""
    import pickle
    data = pickle.dumps(obj)
    return _replace_atomic(path, lambda handle: handle.write(data), "wb")


def read_pickle(path: Path):
    """A file write_pickle made; one that cannot be read (cut short by a kill, or not a
    pickle) is an error naming it."""
    import pickle
    try:
        return pickle.loads(Path(path).read_bytes())
    except Exception as exc:      # unpickling raises many types on a damaged file
        raise DialLoadError(f"unreadable results file {path} ({type(exc).__name__}: cut short by a kill, "
                            f"or not dial-load's)") from None
