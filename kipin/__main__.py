"""python -m kipin run | unmet | report"""
from __future__ import annotations

import sys

USAGE = "usage: python -m kipin {run|unmet|report} [options]"


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(USAGE, file=sys.stderr)
        return 2
    cmd, rest = argv[0], argv[1:]
    if cmd == "run":
        from . import run
        return run.main(rest)
    if cmd == "unmet":
        from . import unmet
        return unmet.main(rest)
    if cmd == "report":
        from . import report
        return report.main(rest)
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
