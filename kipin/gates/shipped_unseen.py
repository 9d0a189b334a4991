"""Section 7.1 on kit cells that no rule choice read: a figure given, not a gate (issues 21 and 32).

    python -m kipin.gates.shipped_unseen

The rule of section 5.3 is chosen on the cell list (config/cells.txt, kipin.gates.rule_choice), and
gate 7.1 (kipin.gates.shipped) judges the same cells: its limits are judged on the cell list alone.
This step gives 7.1's figure on kit cells that no rule choice read (config/cells_unseen.txt, read by
kipin.inputs.read_unseen_groups), group by group, each group with the words of its group line (what
was read of its cells, and when), so that a reader sees whether the figure carries beyond the cells
it was set on:

1. in a build folder of its own, <build>/unseen (KIPIN_BUILD for this step; the ngspice cache is the
   main build's, KIPIN_CACHE or else <build>/cache), its results and LVS folders cleared first: the hd
   extraction and Netgen LVS of those cells (kipin.run.lvs_all) where a library builds the extracted
   kind, then their pin capacitance, no timing and no Liberty (kipin.run.characterise_all, timing
   off), in every netlist kind of each library at every corner of config/corners.txt that the kit
   ships a Liberty file of that library for;
2. section 7.1's median |error| against the kit's shipped tables (kipin.gates.shipped.collect and
   verdict) per library and netlist kind, over each group's cells alone and over every group together
   with the cell list's cells (the main job's results, <build>/results);
3. the record <build>/gates/shipped_unseen.json (kipin.gates.record.write): its items are the per-pin
   figures (the key "cells" names the cell's group, or "cell list") and an item not run for each
   failure; its "figure" gives each median with its count and limit and says which are past it, its
   "groups" the same as numbers, its "unseen_groups" each group's name, words and cells. It is not one
   of kipin.gates.record.GATES: the check and the gate step do not require it, and its "ok" says that
   every figure was made and read (no run failed, no figure missing), never that a limit was met. A
   median past its limit is a figure not met on cells outside the cell list: the unmet list
   (kipin.unmet, past_limit here) names it, and gate 7.1 does not fail on it.

A run that fails (an ngspice error, an LVS mismatch, a results file not written, a figure missing on
either side) is written in the record as such, never given a default, and the command exits 1. A cell
with a failed run is in no median; a cell with a figure missing is in the medians with its other figures.
"""
from __future__ import annotations

import math
import os
import shutil
import sys
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from .. import inputs, ngspice, paths
from .. import run as kipin_run
from ..errors import KipinError
from ..netlists import kit
from . import record, shipped

NAME = "shipped_unseen"
SECTION = "7.1"
COMMAND = "python -m kipin.gates.shipped_unseen"
GIVEN = "given, not judged: gate 7.1 judges the cell list alone"
# the set of every group's cells with the cell list's, after the groups (config/cells_unseen.txt) in the
# order the figure gives them; the items of the cell list's cells are kept under LIST
TOGETHER, LIST = "together", "list"
ITEM_LIST = "cell list"


@dataclass
class Outcome:
    cells: list                                   # names of the unseen cells, "hdll / hd" where they differ
    items: dict = field(default_factory=dict)     # group name / "list" -> [shipped.Item]
    groups: list = field(default_factory=list)    # (library, kind) of every netlist kind built
    failures: list = field(default_factory=list)  # (what, reason) of every run failed or figure missing
    unseen: list = field(default_factory=list)    # [{"name", "history", "cells"}] of config/cells_unseen.txt

    @property
    def ok(self) -> bool:
        return not self.failures

    @property
    def group_names(self) -> list:
        return [g["name"] for g in self.unseen]


def set_words(key: str) -> str:
    """The words of a set of cells a median is taken over: a group of config/cells_unseen.txt or TOGETHER."""
    return "every group with the cell list's cells" if key == TOGETHER else f"group {key}"


def group_entry(g: inputs.UnseenGroup) -> dict:
    return {"name": g.name, "history": g.history, "cells": [cell_name(e) for e in g.cells]}


def unseen_dir(build: Path) -> Path:
    """<build>/unseen: the build folder of this step's own runs."""
    return Path(build) / "unseen"


def cell_name(e: inputs.CellEntry) -> str:
    names = list(dict.fromkeys(e.names.values()))
    return " / ".join(names)


@contextmanager
def own_build(folder: Path, cache: Path):
    """KIPIN_BUILD set to `folder` and KIPIN_CACHE to `cache` for the block, restored after it."""
    saved = {k: os.environ.get(k) for k in ("KIPIN_BUILD", "KIPIN_CACHE")}
    os.environ["KIPIN_BUILD"] = str(folder)
    os.environ["KIPIN_CACHE"] = str(cache)
    try:
        yield
    finally:
        for k, v in saved.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v


def shipped_tasks(corners, cells, lvs: dict) -> list[tuple]:
    """kipin.run.tasks of the cells at the corners the kit ships each library's Liberty at, less the
    extracted kind of a cell whose LVS did not match (its figures would not be of the kit's cell)."""
    shipped_at = {lib: set(kit.shipped_corners(lib)) for lib in inputs.libraries()}
    return [t for t in kipin_run.tasks(corners, cells)
            if t[2].name in shipped_at[t[0]] and not (t[1] == "extracted" and not lvs.get(t[3], {}).get("ok", False))]


def characterise_unseen(cells, corners) -> tuple[list, set]:
    """In the current build folder: LVS of the extracted kind, then the pin capacitance of every task.
    Returns (failures, cells with a failed run)."""
    failures, failed_cells = [], set()
    ngspice.ngspice_exe()
    lvs = {}
    if any("extracted" in inputs.library(lib)["kinds"] for lib in inputs.libraries()):
        lvs = kipin_run.lvs_all(cells)
        for cell, r in lvs.items():
            if not r.get("ok"):
                failures.append((f"sky130_fd_sc_hd extracted {cell}: Netgen LVS", f"no match: {r.get('summary')}"))
                failed_cells.add(cell)
    todo = shipped_tasks(corners, cells, lvs)
    for (lib, kind, corner, cell, _), data in zip(todo, kipin_run.characterise_all(todo, timing=False)):
        for f in data.get("failed", []):
            failures.append((f"{lib} {kind} {corner.name} {cell}: {f.get('what')}", str(f.get("reason"))))
        if not data.get("pins"):
            failed_cells.add(cell)
    return failures, failed_cells


def missing(items: list) -> list[tuple[str, str]]:
    """(what, reason) of every item without a figure on either side."""
    return [(f"{it.library} {it.kind} {it.corner} {it.cell}/{it.pin} {it.attr}",
             f"missing figure (Kipin's {it.kipin}, shipped {it.shipped})") for it in items if it.error is None]


def medians(items: list, lim: dict, groups: list) -> dict:
    """{(library, kind): {"median", "n", "limit"}} over `items`: the median |error| of 7.1 as
    kipin.gates.shipped.verdict takes it, "n" the figures it is taken over (items with a figure on
    both sides), "limit" the kind's limit of section 7.1 (given, not judged)."""
    v = shipped.verdict(items, lim, groups)
    out = {}
    for key in groups:
        g = v.groups.get(key, {})
        n = sum(1 for it in items if (it.library, it.kind) == key and it.error is not None)
        out[key] = {"median": g.get("median"), "n": n, "limit": shipped.limit_for(key[1], lim)}
    return out


def sets(out: Outcome, lim: dict) -> dict:
    """{group name: medians, ..., "together": medians}, the groups in the file's order; "together" (every
    group's cells with the cell list's) is absent when the cell list's figures could not be read."""
    res = {name: medians(out.items.get(name, []), lim, out.groups) for name in out.group_names}
    if LIST in out.items:
        every = [it for name in out.group_names for it in out.items.get(name, [])]
        res[TOGETHER] = medians(every + out.items[LIST], lim, out.groups)
    return res


def past(g: dict) -> bool:
    """Whether a median is past its limit of section 7.1 ("at most" the limit: the limit itself is met)."""
    return g["median"] is not None and g["median"] > g["limit"]


def past_limit(rows: list[dict]) -> list[dict]:
    """The entries of a record's "groups" (group_rows) whose median is past its limit, in their order."""
    return [g for g in rows if past(g)]


def group_text(lib: str, kind: str, g: dict) -> str:
    med = "no median (no figure)" if g["median"] is None else f"median |error| {g['median']:.2%}"
    over = ", PAST the limit" if past(g) else ""
    return f"{lib} {kind}: {med} over {g['n']} figures (limit {g['limit']:.0%}{over}; {GIVEN})"


def figure_text(cells: list, by_set: dict, failures: list, names: list | None = None) -> str:
    """The record's figure: each (library, kind) median with its count and limit, over each group of
    `names` (default: every set of by_set but TOGETHER) and over every group with the cell list's; a run
    with failures says so first."""
    names = [k for k in by_set if k != TOGETHER] if names is None else names
    parts = []
    if failures:
        parts.append(f"NOT COMPLETE: {len(failures)} failure{'s' if len(failures) > 1 else ''} "
                     "(the record's items not run); a cell with a failed run is in no median")
    for key in [*names, TOGETHER]:
        if key not in by_set:
            parts.append(f"over {set_words(key)}: not computed (the cell list's figures could not be read)")
            continue
        groups = "; ".join(group_text(lib, kind, g) for (lib, kind), g in by_set[key].items())
        parts.append(f"over {set_words(key)}: {groups}")
    return f"7.1 on kit cells no rule choice read ({', '.join(cells)}): " + ". ".join(parts)


def item_row(it: shipped.Item, which: str) -> dict:
    return {"cells": ITEM_LIST if which == LIST else which, "library": it.library, "kind": it.kind,
            "corner": it.corner, "cell": it.cell, "pin": it.pin, "attr": it.attr, "kipin_pF": it.kipin,
            "shipped_pF": it.shipped, "error": it.error}


def group_rows(by_set: dict) -> list[dict]:
    return [{"cells": key, "library": lib, "kind": kind, "median": g["median"], "n": g["n"], "limit": g["limit"]}
            for key, gs in by_set.items() for (lib, kind), g in gs.items()]


def collect(out: Outcome, corners, unseen: list, failed_cells: set, own_results: Path, main_results: Path) -> None:
    """The items of each group's cells (unseen: kipin.inputs.UnseenGroup; cell by cell: one that cannot
    be read is a failure and in no median) and of the cell list (the main job's results), by
    kipin.gates.shipped.collect."""
    _, out.groups = shipped.collect(corners, [], own_results)
    for g in unseen:
        out.items[g.name] = []
        for e in g.cells:
            try:
                its, _ = shipped.collect(corners, [e], own_results)
            except KipinError as exc:
                if not set(e.names.values()) & failed_cells:    # else its failed run is already written down
                    out.failures.append((f"7.1 figures of {cell_name(e)}", str(exc)))
                continue
            out.items[g.name] += its
    try:
        out.items[LIST], _ = shipped.collect(corners, inputs.read_cells(), main_results)
    except KipinError as exc:
        out.failures.append(("7.1 figures of the cell list's cells (the main job's results)", str(exc)))
    out.failures += figure_failures(out, inputs.limits()["accuracy"])


def figure_failures(out: Outcome, lim: dict) -> list[tuple[str, str]]:
    """(what, reason) of every figure missing and every (library, kind) without a median; a median past
    its limit is none (given, not judged)."""
    fails = [m for key in out.items for m in missing(out.items[key])]
    for key, gs in sets(out, lim).items():
        for (lib, kind), g in gs.items():
            if g["median"] is None:
                fails.append((f"{lib} {kind} over {set_words(key)}", "no figures: no median"))
    return fails


def run_step(build: Path | None = None) -> Outcome:
    """Characterise the unseen cells in <build>/unseen and collect the figures (no record written)."""
    build = Path(build or paths.build_dir())
    corners = inputs.read_corners()
    groups = inputs.read_unseen_groups()
    unseen = [e for g in groups for e in g.cells]
    out = Outcome([cell_name(e) for e in unseen], unseen=[group_entry(g) for g in groups])
    own = unseen_dir(build)
    cache = paths.cache_dir()          # the main build's: KIPIN_CACHE, else <build>/cache
    with own_build(own, cache):
        for sub in ("results", "lvs"):  # no earlier run's figure or LVS is read as this run's
            shutil.rmtree(own / sub, ignore_errors=True)
        failures, failed_cells = characterise_unseen(unseen, corners)
    out.failures += failures
    collect(out, corners, groups, failed_cells, own / "results", build / "results")
    return out


def _num(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def record_problem(data: dict) -> str | None:
    """Why the record's own keys (write_record) cannot be read (None: they can): "given" true, "cells" a
    list of names, "unseen_groups" each with a name, the words of its group line and its cells, "groups"
    each over a group the record names or TOGETHER, with library, kind, count, limit and median (a
    number, or null for none). A record that reads complete with no figure is garbled too."""
    if data.get("given") is not True:
        return "the record does not say that its figure is given, not judged (no \"given\": true)"
    cells = data.get("cells")
    if not isinstance(cells, list) or not all(isinstance(c, str) and c for c in cells):
        return "the record's 'cells' is not a list of cell names"
    unseen = data.get("unseen_groups")
    if not isinstance(unseen, list):
        return "the record's 'unseen_groups' is not a list (the groups of config/cells_unseen.txt)"
    for u in unseen:
        if not isinstance(u, dict) or not isinstance(u.get("name"), str) or not u["name"]:
            return "an entry of the record's 'unseen_groups' names no group"
        if not isinstance(u.get("history"), str) or not u["history"].strip():
            return f"group {u['name']!r} of the record's 'unseen_groups' says nothing of what was read of its cells"
        if not isinstance(u.get("cells"), list) or not u["cells"] or not all(isinstance(c, str) and c for c in u["cells"]):
            return f"group {u['name']!r} of the record's 'unseen_groups' names no cells"
    names = [u["name"] for u in unseen]
    if len(set(names)) != len(names) or TOGETHER in names:
        return f"the record's 'unseen_groups' name a group twice or one named {TOGETHER!r}: {names}"
    groups = data.get("groups")
    if not isinstance(groups, list):
        return "the record's 'groups' is not a list"
    for g in groups:
        if not isinstance(g, dict):
            return "an entry of the record's 'groups' is not an object"
        if g.get("cells") not in [*names, TOGETHER]:
            return f"an entry of the record's 'groups' names no set of cells it is over: {g.get('cells')!r}"
        for key in ("library", "kind"):
            if not isinstance(g.get(key), str) or not g[key]:
                return f"an entry of the record's 'groups' names no {key}"
        n = g.get("n")
        if not isinstance(n, int) or isinstance(n, bool) or n < 0:
            return f"an entry of the record's 'groups' has no count of figures: {n!r}"
        if not _num(g.get("limit")) or g["limit"] <= 0:
            return f"an entry of the record's 'groups' has no limit: {g.get('limit')!r}"
        if "median" not in g or (g["median"] is not None and not (_num(g["median"]) and g["median"] >= 0)):
            return f"an entry of the record's 'groups' has no median (a number, or null for none): {g.get('median')!r}"
    if data.get("ok") and not groups:
        return "the record reads complete with no figure"
    if data.get("ok") and any(not any(g["cells"] == n for g in groups) for n in names):
        return "the record reads complete while a group of its 'unseen_groups' has no figure"
    return None


def write_record(out: Outcome) -> Path:
    lim = inputs.limits()["accuracy"]
    by_set = sets(out, lim)
    items = [item_row(it, key) for key in out.items for it in out.items[key]]
    items += [record.not_run_item(what, reason) for what, reason in out.failures]
    limit = (f"section 7.1's limits, {GIVEN}: median |error| at most {lim['shipped_median_plain']:.0%} on plain "
             f"netlists, {lim['shipped_median_extracted']:.0%} on extracted ones")
    return record.write(NAME, SECTION, out.ok, figure_text(out.cells, by_set, out.failures, out.group_names), limit,
                        items, COMMAND, more={"given": True, "cells": out.cells, "unseen_groups": out.unseen,
                                              "groups": group_rows(by_set),
                                              "unseen_build": str(unseen_dir(paths.build_dir()))})


def main(argv=None) -> int:
    try:
        out = run_step()
    except KipinError as exc:
        print(f"kipin: 7.1 on the unseen cells cannot run: {exc}", file=sys.stderr)
        record.write(NAME, SECTION, False, f"NOT COMPLETE: the step could not run: {exc}", f"section 7.1's limits, {GIVEN}",
                     [record.not_run_item("7.1 on kit cells no rule choice read", str(exc))], COMMAND,
                     more={"given": True, "cells": [], "unseen_groups": [], "groups": []})
        return 1
    p = write_record(out)
    by_set = sets(out, inputs.limits()["accuracy"])
    for key, gs in by_set.items():
        print(f"7.1 over {set_words(key)} ({GIVEN}):")
        for (lib, kind), g in gs.items():
            print(f"  {group_text(lib, kind, g)}")
    for what, reason in out.failures:
        print(f"failed: {what}: {reason}", file=sys.stderr)
    print(f"record: {p}")
    return 0 if out.ok else 1


if __name__ == "__main__":
    sys.exit(main())
