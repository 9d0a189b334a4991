"""Every limit Kipin uses equals the specification's limits.toml (and the corner-RC pairs, the
driver and the fault list too)."""
import pytest

from kipin import inputs, paths
from kipin.errors import KipinError
from kipin.gates import faults as fg


def spec():
    return inputs.load_toml(paths.spec_dir() / "limits.toml")


def flatten(d, prefix=""):
    out = {}
    for k, v in d.items():
        if isinstance(v, dict):
            out.update(flatten(v, f"{prefix}{k}."))
        else:
            out[f"{prefix}{k}"] = v
    return out


def differences(mine: dict, theirs: dict) -> list[str]:
    """Every key of Kipin's limits that the specification lacks or gives another value; an empty
    side is a difference too (nothing compared is never a pass)."""
    if not mine:
        return ["Kipin's limits are empty"]
    if not theirs:
        return ["the specification's limits are empty"]
    out = []
    t = flatten(theirs)
    for key, val in flatten(mine).items():
        if key not in t:
            out.append(f"{key} is not a limit of the specification")
        elif val != t[key]:
            out.append(f"{key}: Kipin uses {val!r}, the specification says {t[key]!r}")
    return out


def test_every_limit_kipin_uses_is_the_specifications():
    assert differences(inputs.load_toml(paths.CONFIG / "limits.toml"), spec()) == []


def test_corner_rc_pairs_are_the_specifications():
    pairs = spec()["rc_pairs"]
    for c in inputs.read_corners():
        assert c.name in pairs, f"corner {c.name} has no RC pair in the specification"
        assert c.rc == pairs[c.name], f"{c.name}: Kipin pairs RC {c.rc}, the specification {pairs[c.name]}"


def test_corner_roles_are_the_specifications():
    s = spec()["corners"]
    for c in inputs.read_corners():
        if c.role == "validation":
            assert c.name in s["validation"]
        elif c.role == "slow":
            assert c.name == s["slow"]
        else:
            assert c.name == s["fast"]


def test_cells_named_by_kipin_are_the_specifications():
    s = spec()
    for e in inputs.read_cells(check_kit=False):
        for name in e.names.values():
            assert name in s["cells"]["listed"] + s["cells"]["support"]


def test_driver_is_the_specifications():
    """Every value of the specification's [driver] (section 7.3), and no other, in Kipin's limits."""
    mine, theirs = inputs.limits()["driver"], spec()["driver"]
    assert theirs, "the specification's limits.toml has no [driver]"
    assert mine == theirs


def test_faults_named_by_kipin_are_the_specifications():
    """tests/faults/faults.toml names each fault of the specification's [faults] list (section 10), in
    its order, and besides them only Kipin's own faults, named in its kipin_faults list (after the
    specification's); the faults gate's own list is the same."""
    theirs = list(spec()["faults"]["list"])
    assert theirs, "the specification's [faults] list is empty"
    own = list(inputs.load_toml(fg.TABLE).get("kipin_faults", []))
    assert not set(own) & set(theirs)
    assert table_faults(fg.TABLE) == theirs + own
    assert [f.name for f in fg.read_faults()] == theirs + own


def table_faults(table) -> list[str]:
    return [k for k in inputs.load_toml(table) if k not in ("gates", "kipin_faults")]


def test_a_fault_missing_from_a_copy_of_the_table_is_caught(tmp_path):
    text = fg.TABLE.read_text()
    last = spec()["faults"]["list"][-1]
    copy = tmp_path / "faults.toml"
    own = inputs.load_toml(fg.TABLE).get("kipin_faults", [])
    cut = text.index(f"[{last}]")
    rest = text[cut:]
    after = rest.index("\n[", 1) if "\n[" in rest[1:] else len(rest)
    copy.write_text(text[:cut] + rest[after:])
    assert table_faults(copy) == spec()["faults"]["list"][:-1] + own
    assert table_faults(copy)[:len(spec()["faults"]["list"])] != spec()["faults"]["list"]


# ---------------------------------------------------------------- the comparison itself
def changed_copy(tmp_path, old: str, new: str) -> dict:
    """config/limits.toml copied with one line's text replaced, read as the real test reads it."""
    text = (paths.CONFIG / "limits.toml").read_text()
    assert text.count(old) == 1, old
    copy = tmp_path / "limits.toml"
    copy.write_text(text.replace(old, new))
    return inputs.load_toml(copy)


@pytest.mark.parametrize("factor", [1.0001, 0.9999])
def test_a_changed_limit_is_caught(tmp_path, factor):
    """A value of a copy of config/limits.toml a little above, or below, the specification's."""
    val = inputs.limits()["accuracy"]["delay_rel"]
    mine = changed_copy(tmp_path, f"delay_rel = {val}", f"delay_rel = {val * factor!r}")
    found = differences(mine, spec())
    assert len(found) == 1 and found[0].startswith("accuracy.delay_rel: Kipin uses"), found


def test_a_changed_list_and_name_are_caught(tmp_path):
    mine = changed_copy(tmp_path, "[0.02, 0.2, 0.6]", "[0.02, 0.2]")
    assert [d.split(":")[0] for d in differences(mine, spec())] == ["driver.input_slews_ns"]
    mine = changed_copy(tmp_path, 'cell = "inv_2"', 'cell = "inv_4"')
    assert [d.split(":")[0] for d in differences(mine, spec())] == ["driver.cell"]


def test_a_limit_the_specification_lacks_is_caught(tmp_path):
    mine = changed_copy(tmp_path, "[driver]", "[driver]\nnot_a_limit = 1")
    assert differences(mine, spec()) == ["driver.not_a_limit is not a limit of the specification"]


def test_an_empty_or_garbled_copy_is_caught(tmp_path):
    assert differences({}, spec()) == ["Kipin's limits are empty"]
    assert differences(inputs.load_toml(paths.CONFIG / "limits.toml"), {}) == ["the specification's limits are empty"]
    bad = tmp_path / "limits.toml"
    bad.write_text("[accuracy\ndelay_rel = 0.05\n")
    with pytest.raises(KipinError):
        inputs.load_toml(bad)
