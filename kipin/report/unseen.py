"""The report's section "7.1 on kit cells no rule choice read": the record of
`python -m kipin.gates.shipped_unseen` (<build>/gates/shipped_unseen.json, read by
kipin.report.read.read_unseen), section 7.1's figure on kit cells that no choice of the rule of
section 5.3 read (config/cells_unseen.txt), given, not judged.

An absent record is a plain "not run" line. It is a missing input of the report (--require-all) only
where `make test` runs the step (IN_MAKE_TEST; tests/test_shipped_unseen.py holds the two together),
and so are a record of an incomplete step (a failed run or a missing figure) and one that read
another run's results than the current run record's. A garbled record is always a missing input.
"""
from __future__ import annotations

from ..gates import record as gate_record
from ..gates import shipped_unseen
from . import read
from .text import pct, table

HEAD = "## 7.1 on kit cells no rule choice read"
# whether `make test` runs `python -m kipin.gates.shipped_unseen` (the Makefile's test target)
IN_MAKE_TEST = True


def section(run: dict | None, missing: list) -> list[str]:
    p = gate_record.record_path(shipped_unseen.NAME)
    L = [HEAD, "",
         "Section 7.1's median |error| of pin capacitance against the kit's shipped tables, on kit cells that no "
         "choice of the rule of section 5.3 read (config/cells_unseen.txt), and on those with the cell list's "
         f"cells: {shipped_unseen.GIVEN}. Read from {p}.", ""]
    state, data, why = read.read_unseen()
    if state == "absent":
        if IN_MAKE_TEST:
            missing.append(f"7.1 on kit cells no rule choice read: {why}")
        return L + [f"Not run: {why} (`{shipped_unseen.COMMAND}` has not run on this build).", ""]
    if state == "garbled":
        missing.append(f"7.1 on kit cells no rule choice read: garbled: {why}")
        return L + [f"**Garbled**: {why}. No figure of it is shown.", ""]
    L.append(f"- Cells: {', '.join(data['cells']) or 'none named'}.")
    L.append(f"- Made by `{data['command']}` at commit {data['commit']}; the cell list's figures are the main "
             f"job's results of run {data.get('run_id') or 'not recorded'} (commit {data.get('run_commit') or 'not recorded'}).")
    current = (run or {}).get("run_id")
    if not current:
        L.append("- **Of no known run**: there is no run record with a run id, so the cell list's figures that the "
                 "record read are of no run this report knows.")
    elif data.get("run_id") != current:
        L.append(f"- **Not of the current run**: the record read run {data.get('run_id') or 'none'}, the run record "
                 f"names {current}: its figures are another run's.")
    if (not current or data.get("run_id") != current) and IN_MAKE_TEST:
        missing.append(f"7.1 on kit cells no rule choice read: of run {data.get('run_id')}, not the current run {current}")
    L.append("")
    rows = [[shipped_unseen.SET_WORDS[g["cells"]], g["library"], g["kind"],
             "no figure" if g["median"] is None else pct(g["median"]), g["n"], f"{g['limit'] * 100:.0f} %"]
            for g in data["groups"]]
    L += table(["cells", "library", "kind", "median |error|", "figures", "limit (given, not judged)"], rows) \
        if rows else ["No figure: the step made none."]
    failed = gate_record.not_run_items(data)
    if not data["ok"] or failed:
        L += ["", f"**Not complete** ({len(failed)} failures; a run that failed is written down, never given a "
                  "default, and a cell with a failed run is in no median):"]
        L += [f"- {it['what']}: {it['reason']}" for it in failed] or ["- the record names none"]
        if IN_MAKE_TEST:
            missing.append(f"7.1 on kit cells no rule choice read: not complete ({len(failed)} failures)")
    L.append("")
    return L

