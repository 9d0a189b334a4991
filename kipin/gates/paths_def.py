"""The paths of gate 7.4 (kipin/gates/paths_gate.py): config/kipin.toml [[direct.paths]] read into
stages, each stage's side-input levels, and the arc of the written Liberty each stage must time with.

A stage is written "cell.pin", or "cell.pin P=1 Q=0 ..." naming levels of the cell's other inputs.
Its side inputs are held at the first state (kipin.states, three-state outputs included) in which
the pin's edge switches the output between driven levels and which agrees with the levels named;
no such state is an error. The arc OpenSTA must use at the stage is the timing group of the written
Liberty whose related_pin is the pin and whose `when` is true at the held levels (the only group,
without `when`, where the pin has one)."""
from __future__ import annotations

from dataclasses import dataclass

from .. import paths, results, states
from ..errors import KipinError
from . import cellnets, common


@dataclass(frozen=True)
class Stage:
    cell: str
    pin: str
    output: str
    function: str
    held: tuple          # ((pin, level), ...) of the other inputs
    named: tuple = ()    # ((pin, level), ...) the config names for this stage (a subset of held)


@dataclass(frozen=True)
class TimedPath:
    """One timed path of a config row at one fanout and input slew: every net between two stages loads
    `fanout` copies of the next stage's pin (one on the path, the others with their own output
    loaded by [direct] fanout_output_load_pF), the last stage drives load_pF, and the path's input
    is an ideal ramp of Liberty transition slew_ns."""
    library: str
    name: str            # row/f<fanout>/<slew>ns: unique per library
    stages: tuple
    load_pF: float
    fanout: int
    slew_ns: float
    row: str = ""        # the config row's name

    def levels(self, x: int) -> list[int]:
        """Logic level at each stage's output for input level x."""
        out = []
        for s in self.stages:
            x = states.evaluate(s.function, {**dict(s.held), s.pin: x})
            out.append(x)
        return out

    def edges(self, edge: str) -> tuple:
        """Edge at each stage's output for an input edge; a stage that does not switch is an error."""
        before, after = self.levels(0 if edge == "rise" else 1), self.levels(1 if edge == "rise" else 0)
        out = []
        for s, b, a in zip(self.stages, before, after):
            if a == b:
                raise KipinError(f"path {self.name}: stage {s.cell}.{s.pin} does not switch")
            out.append("rise" if a > b else "fall")
        return tuple(out)


@dataclass(frozen=True)
class SpicePath:
    library: str
    path: str
    edge: str            # the path input's edge
    delay_ns: float


@dataclass(frozen=True)
class StaPath:
    library: str
    path: str
    edge: str
    analysis: str
    delay_ns: float
    edges: tuple         # the edge OpenSTA reports at each stage's output


@dataclass(frozen=True)
class StageArc:
    """The written Liberty's arc of a stage: its `when` (None: the pin's only arc) and timing_sense."""
    when: str | None
    sense: str


def stage_label(s: Stage) -> str:
    """The stage as the config writes it: cell.pin and the levels it names."""
    return " ".join([f"{s.cell}.{s.pin}", *(f"{p}={v}" for p, v in s.named)])


def parse_stage(text: str, path: str) -> tuple[str, str, dict[str, int]]:
    """A stage's text "cell.pin" or "cell.pin P=1 Q=0 ..." -> (cell, pin, {P: 1, Q: 0})."""
    where = paths.CONFIG / "kipin.toml"
    words = str(text).split()
    if not words or words[0].count(".") != 1 or not all(words[0].split(".")):
        raise KipinError(f"path {path}: stage {text!r} is not cell.pin (then any side-input levels P=0 or P=1)", where)
    cell, pin = words[0].split(".")
    named: dict[str, int] = {}
    for w in words[1:]:
        p, eq, v = w.partition("=")
        if not eq or not p or v not in ("0", "1"):
            raise KipinError(f"path {path}: stage {text!r}: {w!r} is not a side-input level P=0 or P=1", where)
        if p in named or p == pin:
            raise KipinError(f"path {path}: stage {text!r} names {p} twice or names the stage's own pin", where)
        named[p] = int(v)
    return cell, pin, named


def stage_cells(row: dict) -> list[str]:
    """The cells of a config path row, in order (its stages' texts as written; unreadable ones skipped)."""
    out = []
    for t in row.get("stages", []) if isinstance(row, dict) else []:
        words = str(t).split()
        if words:
            out.append(words[0].split(".")[0])
    return out


def driven_switching(inputs: list[str], outputs: dict[str, str], three_state: dict | None,
                     pin: str) -> list[states.State]:
    """The states of pin whose edge switches the output between driven levels (never disabled)."""
    out = []
    for s in states.combinational_states(inputs, outputs, pin, three_state or None):
        if not s.switching or s.z_start:
            continue
        vals = [states.output_values(outputs, {**s.levels(), pin: lv}, three_state) for lv in (0, 1)]
        if all(v != "Z" for d in vals for v in d.values()):
            out.append(s)
    return out


def stage_state(inputs: list[str], outputs: dict[str, str], three_state: dict | None, pin: str,
                named: dict[str, int], label: str) -> states.State:
    """The first driven switching state of pin that agrees with the named side-input levels."""
    unknown = [p for p in named if p not in inputs or p == pin]
    if unknown:
        raise KipinError(f"{label}: {', '.join(unknown)} is not another input of the cell", paths.CONFIG / "kipin.toml")
    sw = driven_switching(inputs, outputs, three_state, pin)
    if not sw:
        raise KipinError(f"{label}: pin {pin} never switches its output", paths.CONFIG / "kipin.toml")
    fit = [s for s in sw if all(s.levels()[p] == v for p, v in named.items())]
    if not fit:
        raise KipinError(f"{label}: pin {pin} does not switch the output with "
                         + " ".join(f"{p}={v}" for p, v in named.items()), paths.CONFIG / "kipin.toml")
    return fit[0]


def skipped_paths(lib: str) -> list[tuple[str, list[str]]]:
    """Paths of the config that run through a cell left out of lib's written library: (name, cells)."""
    gone = {r["cell"] for r in results.left_out(lib)}
    out = []
    for row in common.settings().get("paths", []):
        hit = list(dict.fromkeys(c for c in stage_cells(row) if c in gone))
        if hit:
            out.append((str(row.get("name")), hit))
    return out


def listed_cells(lib: str) -> set[str]:
    """The listed cells of the cell list (config/cells.txt, role "listed") by their name in lib."""
    from .. import inputs

    return {e.names[lib] for e in inputs.read_cells() if e.role == "listed" and lib in e.names}


def variant_name(row: str, fanout: int, slew_ns: float) -> str:
    """The name of a row's path at one fanout and input slew."""
    return f"{row}/f{fanout}/{slew_ns:g}ns"


def path_grid(conf: dict, row: dict | None = None) -> tuple[tuple[int, ...], tuple[float, ...], float]:
    """([direct] path_fanouts, path_slews_ns, fanout_output_load_pF), each checked: whole fanouts of at
    least 1, positive slews and load; a row's own "fanouts" or "slews_ns" replace the first two."""
    where = paths.CONFIG / "kipin.toml"
    row = row or {}
    fan = row.get("fanouts", conf.get("path_fanouts"))
    slews = row.get("slews_ns", conf.get("path_slews_ns"))
    load = conf.get("fanout_output_load_pF")
    fan_name = f"path {row.get('name')}: fanouts" if "fanouts" in row else "[direct] path_fanouts"
    slew_name = f"path {row.get('name')}: slews_ns" if "slews_ns" in row else "[direct] path_slews_ns"
    if (not isinstance(fan, list) or not fan
            or any(isinstance(f, bool) or not isinstance(f, int) or f < 1 for f in fan) or len(set(fan)) != len(fan)):
        raise KipinError(f"{fan_name} {fan!r} is not a list of distinct whole numbers of at least 1", where)
    if (not isinstance(slews, list) or not slews
            or any(isinstance(x, bool) or not isinstance(x, (int, float)) or not x > 0 for x in slews)
            or len(set(slews)) != len(slews)):
        raise KipinError(f"{slew_name} {slews!r} is not a list of distinct positive numbers", where)
    if isinstance(load, bool) or not isinstance(load, (int, float)) or not load > 0:
        raise KipinError(f"[direct] fanout_output_load_pF {load!r} is not a positive number", where)
    return tuple(fan), tuple(float(x) for x in slews), float(load)


def timed_paths(lib: str, rows: list | None = None, only_rows: set | None = None,
                required: bool = True) -> list[TimedPath]:
    """The paths of [[direct.paths]] (or of the rows given, in the same form; of those named in
    only_rows where given) through cells written to lib's library, each at every fanout and input slew
    of [direct] path_fanouts and path_slews_ns (or of the row's own "fanouts" and "slews_ns"). With
    required, no such path is an error. A row with more than one listed cell is an error: the main
    job's leave-out run of 7.4 (kipin.run.paths_misses) leaves out the listed cell of a row that misses,
    and a row of two could not say which."""
    conf = common.settings()
    where = paths.CONFIG / "kipin.toml"
    rows = conf.get("paths") if rows is None else rows
    if not rows:
        raise KipinError("no [[direct.paths]] (the specification, section 7.4)", where)
    out = []
    gone = {r["cell"] for r in results.left_out(lib)}
    for row in rows:
        try:
            name, stages, load = str(row["name"]), list(row["stages"]), float(row["load_pF"])
        except (KeyError, TypeError, ValueError):
            raise KipinError(f"[[direct.paths]] entry {row!r} needs name, stages and load_pF", where) from None
        many = sorted({c for c in stage_cells(row) if c in listed_cells(lib)})
        if len(many) > 1:
            raise KipinError(f"path {row.get('name')}: holds the listed cells {', '.join(many)}; a row holds at most "
                             "one, so that a miss names the cell it leaves out", where)
        if any(c in gone for c in stage_cells(row)):
            continue    # through a cell left out of the written library: see skipped_paths()
        if only_rows is not None and name not in only_rows:
            continue
        if len(stages) < 2 or load <= 0:
            raise KipinError(f"path {name}: at least two stages and a positive load", where)
        built = []
        for text in stages:
            cell, pin, named = parse_stage(text, name)
            net = cellnets.combinational_info(lib, cell)
            if pin not in net.inputs:
                raise KipinError(f"path {name}: {net.full} has no input {pin}", where)
            if len(net.outputs) != 1:
                raise KipinError(f"path {name}: {net.full} has {len(net.outputs)} outputs, a stage needs one", where)
            (o, fn), = net.outputs.items()
            st = stage_state(net.inputs, net.outputs, net.three_state, pin, named, f"path {name}: {net.full}")
            built.append(Stage(cell, pin, o, fn, st.others, tuple((p, named[p]) for p in net.inputs if p in named)))
        fanouts, slews, _ = path_grid(conf, row)
        for f in fanouts:
            for sl in slews:
                p = TimedPath(lib, variant_name(name, f, sl), tuple(built), load, f, sl, name)
                p.edges("rise")
                out.append(p)
    if not out and required:
        raise KipinError(f"no path of [[direct.paths]] runs only through cells written to {lib}'s library", where)
    return out


# ================================================================ the arc each stage times with
def expected_arc(cell, pin: str, output: str, held: dict[str, int]) -> StageArc:
    """The timing group of a written cell (a kipin.liberty.parse Group) for pin -> output at the held
    side-input levels: the combinational group whose `when` is true there, or the only one without
    `when`. None or more than one is an error."""
    out_pins = cell.find("pin", output)
    if len(out_pins) != 1:
        raise KipinError(f"written cell {cell.args[0]} has {len(out_pins)} pins {output}")
    groups = [t for t in out_pins[0].find("timing") if t.attrs.get("related_pin") == pin
              and t.attrs.get("timing_type", "combinational") == "combinational"]
    if not groups:
        raise KipinError(f"written cell {cell.args[0]} has no combinational arc {pin} -> {output}")
    whens = [t.attrs.get("when") for t in groups]
    if len(groups) == 1 and whens[0] is None:
        return StageArc(None, groups[0].attrs.get("timing_sense", ""))
    if None in whens:
        raise KipinError(f"written cell {cell.args[0]}: arcs {pin} -> {output} mix `when` and none")
    levels = {**held, pin: 0}
    hit = [t for t, w in zip(groups, whens) if states.evaluate(w, levels) == 1]
    if len(hit) != 1:
        at = " ".join(f"{p}={v}" for p, v in held.items())
        raise KipinError(f"written cell {cell.args[0]}: {len(hit)} arcs {pin} -> {output} have a `when` true at {at}")
    return StageArc(hit[0].attrs["when"], hit[0].attrs.get("timing_sense", ""))


def stage_arcs(liberty, tps: list[TimedPath]) -> dict[tuple[int, int], StageArc]:
    """{(path index, stage index): the written arc the stage must time with} from the Liberty file."""
    from .written import read_written

    wl = read_written(liberty, sorted({cellnets.combinational_info(p.library, s.cell).full
                                      for p in tps for s in p.stages}))
    out = {}
    for i, p in enumerate(tps):
        for j, s in enumerate(p.stages):
            full = cellnets.combinational_info(p.library, s.cell).full
            out[(i, j)] = expected_arc(wl.cells[full], s.pin, s.output, dict(s.held))
    return out
