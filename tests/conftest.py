import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))


import pytest  # noqa: E402


@pytest.fixture(scope="session")
def full_libraries(tmp_path_factory):
    """{(library, corner): Liberty} holding every cell of config/cells.txt, written from the build's
    results (tests/full_library.py). They hold cells the main job may have left out of its written
    libraries: for tests of the gates' handling only. Missing results fail the test, never skip it."""
    from kipin.errors import KipinError
    from full_library import write_full_libraries

    try:
        return write_full_libraries(tmp_path_factory.mktemp("full_libraries"))
    except KipinError as exc:
        pytest.fail(f"the full libraries need the build's results of every cell of config/cells.txt: {exc}")


@pytest.fixture
def nothing_left_out(monkeypatch, tmp_path):
    """kipin.results.left_out reads an empty list for this test (tests/full_library.py), so that the
    gates take every listed cell, as the full libraries hold them."""
    from full_library import set_nothing_left_out

    return set_nothing_left_out(monkeypatch, tmp_path)
