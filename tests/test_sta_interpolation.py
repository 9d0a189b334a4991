"""OpenSTA interpolates Kipin's NLDM tables (section 7.3 rests on it): off the grid in both axes,
in the first and the last interval, on a table whose corners all differ; checked against
bilinear interpolation computed here."""
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import numpy as np
import pytest

from kipin.liberty import parse as lp

CASES = Path(__file__).parent / "cases" / "interp"


def table(cell, kind):
    g = lp.parse(lp.read_text(CASES / "interp_test.lib"))
    t = g.one("cell", "tbuf").one("pin", "Y").one("timing").one(kind)
    i1 = lp.numbers(t.complex["index_1"][0][0])
    i2 = lp.numbers(t.complex["index_2"][0][0])
    vals = np.array([lp.numbers(r) for r in t.complex["values"][0]])
    return np.array(i1), np.array(i2), vals


def bilinear(i1, i2, vals, x, y):
    a = np.searchsorted(i1, x) - 1
    b = np.searchsorted(i2, y) - 1
    a, b = min(max(a, 0), len(i1) - 2), min(max(b, 0), len(i2) - 2)
    t = (x - i1[a]) / (i1[a + 1] - i1[a])
    u = (y - i2[b]) / (i2[b + 1] - i2[b])
    return ((1 - t) * (1 - u) * vals[a, b] + (1 - t) * u * vals[a, b + 1]
            + t * (1 - u) * vals[a + 1, b] + t * u * vals[a + 1, b + 1])


def sta_dcalc(tmp_path, slew, load):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    script = tmp_path / "t.tcl"
    script.write_text(Template((CASES / "interp_test.tcl").read_text()).substitute(
        lib=CASES / "interp_test.lib", verilog=CASES / "interp_test.v", slew=slew, load=load))
    out = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert out.returncode == 0, out.stdout + out.stderr
    blocks = out.stdout.split("A ^ -> Y ^")[1].split("A v -> Y v")
    rise, fall = blocks[0], blocks[1]
    got = {}
    for edge, text in (("rise", rise), ("fall", fall)):
        d = re.findall(r"^Delay = ([-\d.eE+]+)", text, re.M)
        s = re.findall(r"^Slew = ([-\d.eE+]+)", text, re.M)
        assert len(d) == 1 and len(s) == 1, text
        got[edge] = (float(d[0]), float(s[0]))
    return got


def test_corners_all_differ():
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        _, _, v = table("tbuf", kind)
        corners = [v[0, 0], v[0, -1], v[-1, 0], v[-1, -1]]
        assert len(set(corners)) == 4


@pytest.mark.parametrize("slew, load", [(0.25, 0.03), (0.7, 0.12), (0.25, 0.12), (0.7, 0.03)])
def test_off_grid_in_both_axes(tmp_path, slew, load):
    got = sta_dcalc(tmp_path, slew, load)
    for edge in ("rise", "fall"):
        d = bilinear(*table("tbuf", f"cell_{edge}"), slew, load)
        s = bilinear(*table("tbuf", f"{edge}_transition"), slew, load)
        assert got[edge][0] == pytest.approx(d, abs=2e-6), (edge, "delay")
        assert got[edge][1] == pytest.approx(s, abs=2e-6), (edge, "slew")
