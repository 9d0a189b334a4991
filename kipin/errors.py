"""User-facing errors: a clear message naming the file and line, never an assert."""
from __future__ import annotations

from pathlib import Path


class KipinError(Exception):
    """An error Kipin reports to its user and stops on."""

    def __init__(self, message: str, path: str | Path | None = None, line: int | None = None):
        self.path = None if path is None else str(path)
        self.line = line
        self.bare = message
        where = ""
        if self.path is not None:
            where = self.path + (f":{line}" if line is not None else "") + ": "
        super().__init__(where + message)


class RunFailed(KipinError):
    """An ngspice or tool run that failed: its figures are absent, never defaulted."""
