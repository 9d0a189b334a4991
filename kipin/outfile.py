"""Writing Kipin's outputs: a whole file or none, with the mode the user's umask gives a new file.

A file is written to a temporary file of a fresh name in the folder it goes to, then renamed over
the old one, so a reader never sees half a file and two workers never write the same temporary file.

The temporary file is made with os.open(..., 0o666) and a folder with os.mkdir(..., 0o777), so the
kernel applies the umask (and a folder's default ACL) as it does to any other new file.
tempfile.mkstemp and tempfile.mkdtemp are not used for outputs: they make a file 0600 and a folder
0700 whatever the umask (they are meant for private scratch), and a renamed file keeps that mode.
"""
from __future__ import annotations

import os
import secrets
from pathlib import Path

FILE_MODE = 0o666   # before the umask, as open() and Path.write_text() give a new file
DIR_MODE = 0o777    # before the umask, as os.mkdir() and Path.mkdir() give a new folder
NAME_HEX_BYTES = 4  # 8 hex characters of a fresh name, as many as tempfile's


def _fresh(make, name_of):
    """make(name_of(random part)) until the name is free; os.TMP_MAX names taken in a row is an error."""
    for _ in range(os.TMP_MAX):
        path = name_of(secrets.token_hex(NAME_HEX_BYTES))
        try:
            return path, make(path)
        except FileExistsError:
            continue
    raise FileExistsError(f"no free name after {os.TMP_MAX} tries: {name_of('*')}")


def write_bytes(path: Path, data: bytes) -> Path:
    """Write data to path (its folder made if missing) through a temporary file and a rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    flags = os.O_WRONLY | os.O_CREAT | os.O_EXCL | getattr(os, "O_CLOEXEC", 0)
    tmp, fd = _fresh(lambda p: os.open(p, flags, FILE_MODE),
                     lambda r: path.parent / f".{path.name}.{r}.tmp")
    try:
        with os.fdopen(fd, "wb") as fh:
            fh.write(data)
        os.replace(tmp, path)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise
    return path


def write_text(path: Path, text: str) -> Path:
    """write_bytes of text in UTF-8."""
    return write_bytes(path, text.encode("utf-8"))


def new_folder(base: Path, prefix: str) -> Path:
    """A new empty folder <base>/<prefix><8 random hex characters> (base made if missing)."""
    base = Path(base)
    base.mkdir(parents=True, exist_ok=True)
    path, _ = _fresh(lambda p: os.mkdir(p, DIR_MODE), lambda r: base / f"{prefix}{r}")
    return path
