"""The recipe of a target of the repository's Makefile, as text, for the tests that read what a make
target runs (tests/test_shipped_unseen.py, tests/test_unmet_sample.py)."""
import re

from kipin import paths


def recipe(target: str) -> str:
    """The tab-indented lines under `target:` in the Makefile; a target without one fails the test."""
    text = (paths.REPO / "Makefile").read_text()
    m = re.search(rf"^{re.escape(target)}:[^\n]*\n((?:\t[^\n]*\n)+)", text, flags=re.M)
    assert m, target
    return m.group(1)
