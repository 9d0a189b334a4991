"""Kipin's reader of ngspice binary raw files (the specification, section 5.8).

A file holds one or more plots (ngspice `set appendwrite` and one `write` per plot). Each plot
is an ASCII header ending in "Binary:\\n", then No. Points rows of No. Variables values,
little-endian float64 (complex128 for complex plots, the scale included). A file whose size
disagrees with its headers is rejected.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import KipinError

_REQUIRED = ("Plotname", "Flags", "No. Variables", "No. Points")


@dataclass
class Plot:
    name: str
    title: str
    flags: str
    vectors: dict = field(default_factory=dict)   # name (lower case) -> numpy array

    def __getitem__(self, key: str) -> np.ndarray:
        k = key.lower()
        if k not in self.vectors:
            raise KipinError(f"raw plot {self.name!r} has no vector {key!r} (has {', '.join(self.vectors)})")
        return self.vectors[k]

    @property
    def scale(self) -> np.ndarray:
        return next(iter(self.vectors.values()))


def parse(data: bytes, origin: str = "<raw>") -> list[Plot]:
    plots = []
    pos = 0
    n = len(data)
    while pos < n:
        hdr: dict[str, str] = {}
        names: list[str] = []
        in_vars = False
        while True:
            end = data.find(b"\n", pos)
            if end < 0:
                raise KipinError(f"raw file ends inside a plot header (plot {len(plots) + 1})", origin)
            try:
                line = data[pos:end].decode("ascii")
            except UnicodeDecodeError:
                raise KipinError(f"raw file has a garbled header line at byte {pos}", origin) from None
            pos = end + 1
            if line.startswith("Binary:"):
                break
            if line.startswith("Values:"):
                raise KipinError("ASCII raw file: Kipin reads binary raw files only", origin)
            if in_vars and line.startswith(("\t", " ")):
                parts = line.split()
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                    raise KipinError(f"malformed variable line {line!r}", origin)
                names.append(parts[1].lower())
                continue
            key, sep, val = line.partition(":")
            if not sep:
                raise KipinError(f"unparsed raw header line {line!r}", origin)
            hdr[key.strip()] = val.strip()
            in_vars = key.strip() == "Variables"
        for k in _REQUIRED:
            if k not in hdr:
                raise KipinError(f"raw plot header lacks {k!r}", origin)
        try:
            nvar, npts = int(hdr["No. Variables"]), int(hdr["No. Points"])
        except ValueError:
            raise KipinError("raw plot header has a non-numeric count", origin) from None
        if nvar != len(names) or nvar < 1:
            raise KipinError(f"raw plot header says {nvar} variables but lists {len(names)}", origin)
        complex_ = "complex" in hdr["Flags"].lower()
        width = 16 if complex_ else 8
        size = nvar * npts * width
        if pos + size > n:
            raise KipinError(f"raw file is shorter than its header says: plot {len(plots) + 1} needs {size} bytes, "
                             f"{n - pos} remain", origin)
        dtype = np.dtype("<c16") if complex_ else np.dtype("<f8")
        arr = np.frombuffer(data, dtype=dtype, count=nvar * npts, offset=pos).reshape(npts, nvar)
        pos += size
        if not complex_ and not np.all(np.isfinite(arr)):
            raise KipinError(f"raw plot {len(plots) + 1} holds non-finite values", origin)
        plot = Plot(hdr["Plotname"], hdr.get("Title", ""), hdr["Flags"])
        for i, name in enumerate(names):
            plot.vectors[name] = arr[:, i].copy()
        plots.append(plot)
        # the next plot must start with a header, or the file must end here
        if pos < n and not data.startswith(b"Title:", pos) and not data.startswith(b"Plotname:", pos):
            raise KipinError(f"raw file size disagrees with its header: {n - pos} bytes after plot {len(plots)}", origin)
    if not plots:
        raise KipinError("raw file holds no plot", origin)
    return plots


def read(path: Path) -> list[Plot]:
    p = Path(path)
    if not p.is_file():
        raise KipinError("raw file not found", p)
    return parse(p.read_bytes(), str(p))
