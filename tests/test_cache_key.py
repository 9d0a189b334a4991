"""The ngspice cache key (kipin/ngspice.py cache_key, the specification, section 5.8) is the same in
every process: a deck that includes several kit files of the same path length (as every deck does
since it loads its process section's files one by one) must find its earlier run."""
from __future__ import annotations

import os
import subprocess
import sys

from kipin import decks, ngspice, paths

DECK = decks.models("tt") + "\nR1 a 0 1k\n.end\n"
CODE = "import sys; from kipin import ngspice; print(ngspice.cache_key(sys.stdin.read()))"


def key_in_process(seed: str) -> str:
    env = {**os.environ, "PYTHONHASHSEED": seed}
    out = subprocess.run([sys.executable, "-c", CODE], input=DECK, capture_output=True, text=True, env=env,
                         cwd=paths.REPO, check=True)
    return out.stdout.strip()


def test_deck_has_kit_includes_of_equal_length():
    incs = ngspice._INCLUDE.findall(DECK)
    lengths = [len(x) for x in incs]
    assert len(lengths) != len(set(lengths)), "the sample deck must hold two includes of one length"


def test_key_does_not_depend_on_the_process():
    keys = {key_in_process(s) for s in ("0", "1", "2", "3", "4", "5")}
    assert keys == {ngspice.cache_key(DECK)}
