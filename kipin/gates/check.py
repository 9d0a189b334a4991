"""The check of `make test`: every gate of kipin.gates.record.GATES has a record of the current run
(<build>/run.json's run_id) that passes.

    python -m kipin.gates.check

Prints one line per gate: the state of its record (ok, failing, missing, stale, garbled; see
kipin.gates.record.status), its section and title, the figure or the reason, and the record's items
not run with their reasons (never passed; each on the unmet list). Exit 0 only when every record is
"ok", 1 otherwise.
"""
from __future__ import annotations

import sys

from . import record


def lines(sts: list[record.RecordStatus]) -> list[str]:
    width = max(len(s) for s in record.STATES)
    return [f"{s.state:<{width}} gate {s.section} {s.title} ({s.gate}): {s.reason}{not_run_text(s)}" for s in sts]


def not_run_text(s: record.RecordStatus) -> str:
    """What of a record did not run (its items not run, record.not_run_item), or ""."""
    items = record.not_run_items(s.record) if s.record else []
    if not items:
        return ""
    return (f" [{len(items)} item{'s' if len(items) > 1 else ''} not run, not passed, on the unmet list: "
            + "; ".join(f"{it['what']}: {it['reason']}" for it in items) + "]")


def passed(sts: list[record.RecordStatus]) -> bool:
    return bool(sts) and all(s.state == "ok" for s in sts)


def main(argv: list[str] | None = None) -> int:
    sts = record.statuses()
    print("Gate records (kipin.gates.record.GATES) against the run record " f"{record.run_path()}:")
    for ln in lines(sts):
        print(f"  {ln}")
    ok = passed(sts)
    bad = [s for s in sts if s.state != "ok"]
    print("gate records: " + ("every one ok" if ok else f"{len(bad)} of {len(sts)} not ok: "
                              + ", ".join(f"{s.gate} {s.state}" for s in bad)))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
