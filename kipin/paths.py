"""Where the kit, the repository and the build folders are. Everything else is derived here."""
from __future__ import annotations

import os
from pathlib import Path

from .errors import KipinError

REPO = Path(__file__).resolve().parent.parent
CONFIG = REPO / "config"
DECKS = Path(__file__).resolve().parent / "decks"
REPORTS = REPO / "reports"


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KipinError("PDK_ROOT is not set: Kipin needs the sky130 kit (set PDK_ROOT to the folder holding sky130A)")
    p = Path(root)
    if not p.is_dir():
        raise KipinError(f"PDK_ROOT={root} is not a folder")
    return p


def build_dir() -> Path:
    """Run folders, cache and written libraries; KIPIN_BUILD overrides the default <repo>/build."""
    return Path(os.environ.get("KIPIN_BUILD", REPO / "build"))


def rule_choice_record() -> Path:
    """The record of the choice of the rule of section 5.3: `python -m kipin.gates.rule_choice` writes
    rule_choice.md to its --out folder, reports/ by default."""
    return REPORTS / "rule_choice.md"


def cache_dir() -> Path:
    return Path(os.environ.get("KIPIN_CACHE", build_dir() / "cache"))


def kit_file(rel: str) -> Path:
    """A kit file below PDK_ROOT; a missing file is a user error naming it."""
    p = pdk_root() / rel
    if not p.exists():
        raise KipinError(f"missing kit file: $PDK_ROOT/{rel}")
    return p


def model_lib() -> Path:
    return kit_file("sky130A/libs.tech/combined/sky130.lib.spice")


def spinit() -> Path:
    return kit_file("sky130A/libs.tech/combined/spinit")


def spec_dir() -> Path:
    """The specification folder: $KIPIN_SPEC, else shared/spec beside the repository."""
    p = Path(os.environ.get("KIPIN_SPEC", REPO.parent / "shared" / "spec"))
    if not (p / "limits.toml").is_file():
        raise KipinError(f"the specification's limits.toml is not at {p} (set KIPIN_SPEC to its folder)")
    return p
