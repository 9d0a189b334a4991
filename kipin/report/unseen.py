"""The report's section "7.1 on kit cells no rule choice read": the record of
`python -m kipin.gates.shipped_unseen` (<build>/gates/shipped_unseen.json, read by
kipin.report.read.read_unseen), section 7.1's figure on kit cells that no choice of the rule of
section 5.3 read (config/cells_unseen.txt), group by group with what was read of each group's cells
and when, given, not judged: gate 7.1's limits are judged on the cell list alone. A median past its
limit is marked and stands on the unmet list (kipin.unmet).

An absent record is a plain "not run" line. It is a missing input of the report (--require-all) only
where `make test` runs the step (IN_MAKE_TEST; tests/test_shipped_unseen.py holds the two together),
and so are a record of an incomplete step (a failed run or a missing figure) and one that read
another run's results than the current run record's. A garbled record is always a missing input.
read_line() gives the section's figures in one line for the report's "What was read" (and so for the
README's measured block, kipin.report.readme).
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
         "Section 7.1's median |error| of pin capacitance against the kit's shipped tables, on kit cells outside the "
         "cell list that no choice of the rule of section 5.3 reads (config/cells_unseen.txt), group by group with "
         "what was read of each group's cells and when, and over every group with the cell list's cells: "
         f"{shipped_unseen.GIVEN}. Read from {p}.", ""]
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
    L += [f"- Group {u['name']} ({', '.join(u['cells'])}): {u['history']}." for u in data["unseen_groups"]]
    L += ["", "Gate 7.1's limits are judged on the cell list alone (config/cells.txt, the cells the rule was "
          "chosen on). A median below that is past its limit is a figure not met on cells outside the cell "
          "list: it stands on the unmet list, and gate 7.1 does not fail on it. The limits hold on kit cells "
          "outside the cell list only where every median below is within them.", ""]
    rows = [[shipped_unseen.set_words(g["cells"]), g["library"], g["kind"],
             "no figure" if g["median"] is None else pct(g["median"]), g["n"], f"{g['limit'] * 100:.0f} %",
             "past the limit" if shipped_unseen.past(g) else ("no figure" if g["median"] is None else "within")]
            for g in data["groups"]]
    L += table(["cells", "library", "kind", "median |error|", "figures", "limit (given, not judged)",
                "against the limit"], rows) if rows else ["No figure: the step made none."]
    failed = gate_record.not_run_items(data)
    if not data["ok"] or failed:
        L += ["", f"**Not complete** ({len(failed)} failures; a run that failed is written down, never given a "
                  "default, and a cell with a failed run is in no median):"]
        L += [f"- {it['what']}: {it['reason']}" for it in failed] or ["- the record names none"]
        if IN_MAKE_TEST:
            missing.append(f"7.1 on kit cells no rule choice read: not complete ({len(failed)} failures)")
    L.append("")
    return L



def read_line() -> str:
    """One line for the report's "What was read": each group's medians with the words of its group line,
    each median past its limit marked; or why there is none (no record, garbled)."""
    state, data, why = read.read_unseen()
    head = f"- 7.1 on kit cells outside the cell list (`{shipped_unseen.COMMAND}`, {shipped_unseen.GIVEN})"
    if state != "read":
        return f"{head}: {'not run' if state == 'absent' else 'garbled'}: {why}."
    made = f"made at commit {data['commit']} on the cell list's results of run {data.get('run_id') or 'not recorded'}"
    parts = []
    for key in [*(u["name"] for u in data["unseen_groups"]), shipped_unseen.TOGETHER]:
        gs = [g for g in data["groups"] if g["cells"] == key]
        if not gs:
            continue
        figs = "; ".join(f"{g['library']} {g['kind']} " + ("no median" if g["median"] is None else
                         f"{pct(g['median'])} over {g['n']}" + (f" (PAST {g['limit'] * 100:.0f} %)"
                                                                if shipped_unseen.past(g) else ""))
                         for g in gs)
        cells = next((f" ({', '.join(u['cells'])})" for u in data["unseen_groups"] if u["name"] == key), "")
        words = shipped_unseen.set_words(key)
        parts.append(f"{words[:1].upper()}{words[1:]}{cells}: {figs}")
    done = "" if data["ok"] else f" NOT COMPLETE ({len(gate_record.not_run_items(data))} failures)."
    return f"{head}, {made}: " + ". ".join(parts) + "." + done
