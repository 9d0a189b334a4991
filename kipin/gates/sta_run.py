"""The gates' OpenSTA runs (kipin/gates/tcl/sta_delay.tcl) and the reading of its path reports."""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import RunFailed
from .common import ANALYSES, TCL, fill, num, tool


@dataclass
class StaRun:
    reports: dict        # tag -> report text
    messages: str
    errors: dict = field(default_factory=dict)   # tag -> why its report is absent (lenient runs only)


def run_sta(folder: Path, liberty: Path, netlist: str, top: str, transition_ns: float,
            drive_ports: list, cases: list[tuple[str, int]], loads: list[tuple[str, float]],
            queries: list[tuple], lenient: bool = False, arcs: list[tuple[str, str, str]] = (),
            keep_messages: bool = False) -> StaRun:
    """One OpenSTA run (kipin/gates/tcl/sta_delay.tcl): read, link, constrain, one report per query.

    drive_ports: port names, each given transition_ns, or (port, transition in ns) pairs.
    queries: (tag, analysis, input edge, from port, to port), and optionally the output edge the path
    must end with ("-" for either); analysis "edges" gives report_edges between two instance pins.
    arcs: (tag, from pin, to pin): OpenSTA's report_edges between two pins of an instance, kept
    under its tag like a query's report.
    keep_messages: messages while reading or constraining do not raise; they are in StaRun.messages
    for the caller to fail on.

    A message while reading or constraining, a non-zero exit, no KIPIN-DONE, a missing report or
    one holding a warning or error raises RunFailed."""
    folder.mkdir(parents=True, exist_ok=True)
    files = {n: folder / n for n in ("top.v", "drive_ports.txt", "cases.txt", "loads.txt", "queries.txt",
                                     "arcs.txt", "messages.txt", "reports.txt", "run.tcl")}
    for n in ("messages.txt", "reports.txt"):
        files[n].unlink(missing_ok=True)
    files["top.v"].write_text(netlist)
    files["drive_ports.txt"].write_text(drive_rows(drive_ports))
    files["cases.txt"].write_text("".join(f"{p} {v}\n" for p, v in cases))
    files["loads.txt"].write_text("".join(f"{p} {num(c)}\n" for p, c in loads))
    files["queries.txt"].write_text("".join(" ".join(q) + "\n" for q in queries))
    files["arcs.txt"].write_text("".join(" ".join(a) + "\n" for a in arcs))
    script = fill(TCL / "sta_delay.tcl", at=True, liberty=Path(liberty).resolve(), verilog=files["top.v"],
                  top=top, messages=files["messages.txt"], reports=files["reports.txt"],
                  transition_ns=num(transition_ns), period_ns=100, drive_ports=files["drive_ports.txt"],
                  cases=files["cases.txt"], loads=files["loads.txt"], queries=files["queries.txt"],
                  arcs=files["arcs.txt"])
    files["run.tcl"].write_text(script)
    proc = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                          capture_output=True, text=True)
    (folder / "sta.log").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    msgs = files["messages.txt"].read_text() if files["messages.txt"].is_file() else None
    reps = files["reports.txt"].read_text() if files["reports.txt"].is_file() else None
    return parse_sta(proc.returncode, proc.stdout, proc.stderr, msgs, reps, [q[0] for q in queries] + [a[0] for a in arcs],
                     folder / "sta.log", lenient, keep_messages)


def drive_rows(drive_ports: list) -> str:
    """The drive ports file: one row per port, its own transition after it where one is given."""
    rows = []
    for p in drive_ports:
        if isinstance(p, str):
            rows.append(f"{p}\n")
        else:
            port, tr = p
            if not (isinstance(tr, (int, float)) and tr > 0):
                raise RunFailed(f"drive port {port}: transition {tr!r} is not a positive number of ns")
            rows.append(f"{port} {num(tr)}\n")
    return "".join(rows)


def parse_sta(rc: int, stdout: str, stderr: str, messages: str | None, reports: str | None,
              tags: list[str], log: Path | str = "sta", lenient: bool = False, keep_messages: bool = False) -> StaRun:
    """The reports of a run. Any message while reading or constraining (unless keep_messages: then
    the caller fails on StaRun.messages), a bad exit, a report missing, given twice or cut raises
    RunFailed; so does a report holding a warning, an error or no path, unless lenient: then that
    query's reason is kept in StaRun.errors and its report left out (the caller fails that query's
    points and judges the rest)."""
    if messages is None:
        raise RunFailed(f"OpenSTA wrote no messages file (exit {rc}): {stderr.strip()[:200]}", log)
    if re.search(r"^KIPIN-ERROR", messages, flags=re.M) or (messages.strip() and not keep_messages):
        raise RunFailed(f"OpenSTA printed messages reading Kipin's Liberty or the netlist: {messages.strip()[:400]}", log)
    if rc != 0:
        raise RunFailed(f"OpenSTA exited with {rc}: {(stdout + stderr).strip()[-300:]}", log)
    if stderr.strip():
        raise RunFailed(f"OpenSTA wrote to stderr: {stderr.strip()[:300]}", log)
    extra = [ln for ln in stdout.splitlines() if ln.strip() and ln.strip() != "KIPIN-DONE"]
    if extra:
        raise RunFailed(f"OpenSTA printed {extra[0]!r}", log)
    if "KIPIN-DONE" not in stdout.split():
        raise RunFailed("OpenSTA did not reach the end of its script (no KIPIN-DONE)", log)
    if reports is None:
        raise RunFailed("OpenSTA wrote no reports file", log)
    out: dict[str, str] = {}
    errors: dict[str, str] = {}
    for m in re.finditer(r"^KIPIN-QUERY (\S+)[^\n]*\n(.*?)^KIPIN-END (\S+)\s*$", reports, flags=re.M | re.S):
        tag, body, end = m.group(1), m.group(2), m.group(3)
        if tag != end:
            raise RunFailed(f"report of {tag} ends as {end}", log)
        if tag in out or tag in errors:
            raise RunFailed(f"report of {tag} given twice", log)
        if re.search(r"KIPIN-ERROR|\bWarning\b|\bError\b|No paths found", body):
            line = next(ln for ln in body.splitlines() if re.search(r"KIPIN-ERROR|Warning|Error|No paths", ln))
            if not lenient:
                raise RunFailed(f"OpenSTA query {tag}: {line.strip()}", log)
            errors[tag] = f"OpenSTA query {tag}: {line.strip()}"
            continue
        out[tag] = body
    missing = [t for t in tags if t not in out and t not in errors]
    if missing:
        raise RunFailed(f"OpenSTA gave no report for {len(missing)} queries, first {missing[0]}", log)
    return StaRun(out, messages, errors)


@dataclass(frozen=True)
class PathPoint:
    pin: str
    cell: str            # cell name, or "in"/"out" for ports
    edge: str            # rise or fall
    cap: float | None    # pF, where the report gives it
    slew: float
    delay: float         # ns
    time: float          # ns


@dataclass
class Report:
    analysis: str
    startpoint: str
    endpoint: str
    points: list
    arrival: float

    def point(self, pin: str) -> PathPoint:
        found = [p for p in self.points if p.pin == pin]
        if len(found) != 1:
            raise RunFailed(f"OpenSTA's path from {self.startpoint} to {self.endpoint} has {len(found)} points at {pin}")
        return found[0]


_POINT = re.compile(r"^\s*(?P<nums>(?:-?\d+\.\d+\s+){3,4})(?P<edge>[v^])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")


def parse_report(text: str, tag: str = "") -> Report:
    """One `report_checks -format full -fields {capacitance slew input_pins}` path."""
    def one(pattern: str, what: str) -> str:
        found = re.findall(pattern, text, flags=re.M)
        if len(found) != 1:
            raise RunFailed(f"OpenSTA report {tag}: {len(found)} {what} lines")
        return found[0]

    start = one(r"^Startpoint:\s+(\S+)", "Startpoint")
    end = one(r"^Endpoint:\s+(\S+)", "Endpoint")
    analysis = one(r"^Path Type:\s+(\S+)", "Path Type")
    if analysis not in ANALYSES:
        raise RunFailed(f"OpenSTA report {tag}: path type {analysis!r}")
    arrivals = re.findall(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", text, flags=re.M)
    if not arrivals:
        raise RunFailed(f"OpenSTA report {tag}: no data arrival time")
    arrival = float(arrivals[0])    # the data path's own line; the slack summary repeats it
    pts = []
    # the data path: from the input port's line to the first data arrival time line
    body = text.split("data arrival time", 1)[0]
    for line in body.splitlines():
        m = _POINT.match(line)
        if not m:
            continue
        nums = [float(x) for x in m.group("nums").split()]
        cap = nums[0] if len(nums) == 4 else None
        slew, delay, time = nums[-3:]
        edge = "rise" if m.group("edge") == "^" else "fall"
        pts.append(PathPoint(m.group("pin"), m.group("cell"), edge, cap, slew, delay, time))
    if not pts:
        raise RunFailed(f"OpenSTA report {tag}: no path points read")
    return Report(analysis, start, end, pts, arrival)
