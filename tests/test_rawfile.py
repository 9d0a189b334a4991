"""Kipin's binary raw reader rejects a file whose size disagrees with its header."""
import numpy as np
import pytest

from kipin import rawfile
from kipin.errors import KipinError


def make(npts=4, names=("time", "v(a)", "i(va)"), flags="real", extra=b"", points=None):
    head = (f"Title: test\nDate: now\nPlotname: Transient Analysis\nFlags: {flags}\n"
            f"No. Variables: {len(names)}\nNo. Points: {points if points is not None else npts}\nVariables:\n")
    for i, n in enumerate(names):
        head += f"\t{i}\t{n}\tvoltage\n"
    head += "Binary:\n"
    data = np.arange(npts * len(names), dtype="<f8")
    if flags == "complex":
        data = (data + 1j * data).astype("<c16")
    return head.encode() + data.tobytes() + extra


def test_reads_one_and_two_plots():
    p = rawfile.parse(make())
    assert len(p) == 1 and list(p[0].vectors) == ["time", "v(a)", "i(va)"]
    assert np.array_equal(p[0]["v(a)"], np.array([1.0, 4.0, 7.0, 10.0]))
    two = rawfile.parse(make() + make(npts=2))
    assert [len(x.scale) for x in two] == [4, 2]


def test_complex_plot():
    p = rawfile.parse(make(flags="complex", npts=3))
    assert p[0]["v(a)"].dtype == np.complex128 and p[0]["v(a)"][1] == 4 + 4j


def test_truncated_file_is_rejected():
    with pytest.raises(KipinError, match="shorter than its header"):
        rawfile.parse(make()[:-8])


def test_file_longer_than_its_header_is_rejected():
    with pytest.raises(KipinError, match="size disagrees"):
        rawfile.parse(make(extra=b"\0" * 8))


def test_header_claiming_more_points_is_rejected():
    with pytest.raises(KipinError, match="shorter than its header"):
        rawfile.parse(make(points=5))


def test_garbled_header_is_rejected():
    bad = make().replace(b"No. Variables: 3", b"No. Variables: x")
    with pytest.raises(KipinError):
        rawfile.parse(bad)
    with pytest.raises(KipinError, match="lacks 'Flags'"):
        rawfile.parse(make().replace(b"Flags: real\n", b""))
    with pytest.raises(KipinError, match="holds no plot"):
        rawfile.parse(b"")


def test_missing_vector_and_file(tmp_path):
    p = rawfile.parse(make())[0]
    with pytest.raises(KipinError, match="no vector"):
        p["v(b)"]
    with pytest.raises(KipinError, match="not found"):
        rawfile.read(tmp_path / "none.raw")
