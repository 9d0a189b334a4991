"""Merge every fragment folder into one Liberty library per kit library and corner (the specification, 6.1).

    python -m kipin.liberty.merge [BUILD]

BUILD defaults to Kipin's build folder (<repo>/build or $KIPIN_BUILD). Each folder
BUILD/liberty/fragments/<library>/<corner>/ holding fragments becomes BUILD/liberty/<library>__<corner>.lib.
`make libs` runs this. No fragment folder at all is an error: the characterisation has not run.
"""
from __future__ import annotations

import shlex
import sys
from pathlib import Path

from .. import inputs, paths
from ..errors import KipinError
from . import writer


def merge_all(build: Path, command: str | None = None) -> list[Path]:
    root = writer.fragments_root(build)
    folders = sorted(d for d in root.glob("*/*") if d.is_dir() and any(d.glob("*.lib"))) if root.is_dir() else []
    if not folders:
        raise KipinError("no Liberty fragments to merge: run the characterisation first", root)
    corners = {c.name: c for c in inputs.read_corners()}
    out = []
    for d in folders:
        library, corner = d.parent.name, d.name
        inputs.library(library)  # an unknown library folder stops here
        if corner not in corners:
            raise KipinError(f"fragments for corner {corner}, which is not in the corner list "
                             f"{paths.CONFIG / 'corners.txt'}", d)
        out.append(writer.merge(library, corners[corner], root, writer.merged_path(library, corner, build),
                                command=command))
    return out


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python -m kipin.liberty.merge [BUILD]", file=sys.stderr)
        return 2
    build = Path(argv[0]) if argv else paths.build_dir()
    command = shlex.join(["python", "-m", "kipin.liberty.merge", *argv])
    try:
        written = merge_all(build, command)
    except KipinError as exc:
        print(f"kipin: {exc}", file=sys.stderr)
        return 1
    for p in written:
        print(f"merged {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
