"""Section 4.2: the datasheet corners are ones the kit's hdll Liberty does not ship; hd ships them."""
from kipin import paths, inputs
from kipin.netlists import kit


def test_no_datasheet_corner_in_the_shipped_hdll_list():
    s = inputs.load_toml(paths.spec_dir() / "limits.toml")["corners"]
    shipped = kit.shipped_corners("sky130_fd_sc_hdll")
    assert shipped, "read no corner from the kit's hdll Liberty files"
    assert sorted(shipped) == sorted(s["validation"])
    for c in (s["slow"], s["fast"]):
        assert c not in shipped, f"datasheet corner {c} is shipped for hdll"


def test_hd_ships_the_datasheet_corners():
    s = inputs.load_toml(paths.spec_dir() / "limits.toml")["corners"]
    shipped = kit.shipped_corners("sky130_fd_sc_hd")
    for c in (s["slow"], s["fast"], *s["validation"]):
        assert c in shipped
