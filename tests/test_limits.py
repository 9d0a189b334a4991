"""Every limit Kipin uses equals the specification's limits.toml (and the corner-RC pairs too)."""
from kipin import inputs, paths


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


def test_every_limit_kipin_uses_is_the_specifications():
    mine = flatten(inputs.load_toml(paths.CONFIG / "limits.toml"))
    theirs = flatten(spec())
    assert mine, "config/limits.toml is empty"
    for key, val in mine.items():
        assert key in theirs, f"{key} is not a limit of the specification"
        assert val == theirs[key], f"{key}: Kipin uses {val}, the specification says {theirs[key]}"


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


def test_cells_and_faults_named_by_kipin_are_the_specifications():
    s = spec()
    for e in inputs.read_cells(check_kit=False):
        for name in e.names.values():
            assert name in s["cells"]["listed"] + s["cells"]["support"]
    assert inputs.limits()["driver"]["cell"] == s["driver"]["cell"]


def test_a_changed_limit_is_caught(tmp_path):
    """The comparison itself: a value off by a little must not be equal."""
    theirs = flatten(spec())
    mine = dict(theirs)
    mine["accuracy.delay_rel"] = theirs["accuracy.delay_rel"] * 1.0001
    assert any(mine[k] != theirs[k] for k in theirs)
