"""A small Liberty reader: groups, simple and complex attributes, comments.

Used to read the kit's shipped headers, function strings and capacitance values, and
Kipin's own written libraries in tests. Values are kept as text; callers convert.
"""
from __future__ import annotations

import gzip
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import KipinError

_TOKEN = re.compile(
    r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict = field(default_factory=dict)      # simple attributes: name -> text
    complex: dict = field(default_factory=dict)    # complex attributes: name -> list of arg lists
    groups: list = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.find(kind, name)
        if len(found) != 1:
            raise KipinError(f"expected one {kind}({name or ''}) group in {self.kind}({', '.join(self.args)}), found {len(found)}")
        return found[0]


def _unquote(tok: str) -> str:
    return tok[1:-1].replace('\\"', '"') if tok.startswith('"') else tok


def _tokens(text: str, origin: str):
    pos = 0
    line = 1
    for m in _TOKEN.finditer(text):
        if m.start() != pos:
            raise KipinError(f"unparsed text {text[pos:m.start()][:40]!r}", origin, line)
        tok = m.group(0)
        pos = m.end()
        if tok[0].isspace() or tok.startswith("/*") or tok.startswith("//") or tok == "\\\n":
            line += tok.count("\n")
            continue
        yield tok, line
        line += tok.count("\n")
    if pos != len(text):
        raise KipinError(f"unparsed text {text[pos:pos + 40]!r}", origin, line)


def parse(text: str, origin: str = "<liberty>") -> Group:
    """Parse Liberty text holding one top group (library or cell)."""
    toks = list(_tokens(text, origin))
    i = 0

    def expect(want: str):
        nonlocal i
        if i >= len(toks) or toks[i][0] != want:
            got = toks[i][0] if i < len(toks) else "end of file"
            line = toks[i][1] if i < len(toks) else (toks[-1][1] if toks else 1)
            raise KipinError(f"expected {want!r}, found {got!r}", origin, line)
        i += 1

    def args_list():
        nonlocal i
        expect("(")
        out = []
        while i < len(toks) and toks[i][0] != ")":
            tok = toks[i][0]
            if tok != ",":
                out.append(_unquote(tok))
            i += 1
        expect(")")
        return out

    def group(kind: str) -> Group:
        nonlocal i
        g = Group(kind, args_list())
        expect("{")
        while i < len(toks) and toks[i][0] != "}":
            name, line = toks[i]
            i += 1
            if i >= len(toks):
                break
            nxt = toks[i][0]
            if nxt == ":":
                i += 1
                parts = []
                while i < len(toks) and toks[i][0] not in (";", "}") and toks[i][1] == line:
                    parts.append(_unquote(toks[i][0]))
                    i += 1
                if i < len(toks) and toks[i][0] == ";":
                    i += 1
                if not parts:
                    raise KipinError(f"attribute {name} has no value", origin, line)
                g.attrs[name] = " ".join(parts)
            elif nxt == "(":
                # complex attribute or group: look past the argument list
                j = i
                depth = 0
                while j < len(toks):
                    if toks[j][0] == "(":
                        depth += 1
                    elif toks[j][0] == ")":
                        depth -= 1
                        if depth == 0:
                            break
                    j += 1
                if j + 1 < len(toks) and toks[j + 1][0] == "{":
                    g.groups.append(group(name))
                else:
                    a = args_list()
                    if i < len(toks) and toks[i][0] == ";":
                        i += 1
                    g.complex.setdefault(name, []).append(a)
            else:
                raise KipinError(f"expected ':' or '(' after {name!r}, found {nxt!r}", origin, line)
        expect("}")
        return g

    if not toks:
        raise KipinError("empty Liberty text", origin)
    kind = toks[0][0]
    i = 1
    top = group(kind)
    if i != len(toks):
        raise KipinError(f"text after the end of the {kind} group: {toks[i][0]!r}", origin, toks[i][1])
    return top


def read_text(path: Path) -> str:
    if not Path(path).is_file():
        raise KipinError("Liberty file not found", path)
    if str(path).endswith(".gz"):
        with gzip.open(path, "rt") as fh:
            return fh.read()
    return Path(path).read_text()


def split_cells(text: str) -> tuple[str, dict[str, str]]:
    """(header text up to the first cell, {cell name: cell group text}) without parsing tables."""
    cells = {}
    header_end = None
    for m in re.finditer(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', text, flags=re.M):
        if header_end is None:
            header_end = m.start()
        depth = 0
        j = m.end() - 1
        n = len(text)
        while j < n:
            c = text[j]
            if c == "{":
                depth += 1
            elif c == "}":
                depth -= 1
                if depth == 0:
                    break
            j += 1
        cells[m.group(1)] = text[m.start():j + 1].strip()
    return (text if header_end is None else text[:header_end]), cells


def numbers(text: str) -> list[float]:
    return [float(x) for x in re.split(r"[,\s]+", text.strip()) if x]
