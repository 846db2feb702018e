# ============================================================================
# test_raw.py   Tests of the raw file reader
# ============================================================================
import numpy as np
import pytest

from havcap.raw import RawError, read_raw, vector


def write_binary(path, names, table, points=None):
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode() + np.asarray(table, "<f8").tobytes())


def test_binary_round_trip(tmp_path):
    table = np.array([[0.0, 1.0, 2.0], [1e-9, 1.5, -2.0]])
    write_binary(tmp_path / "a.raw", ["time", "v(vout)", "v(smpr)"], table)
    data = read_raw(tmp_path / "a.raw")
    assert np.array_equal(vector(data, "vout"), [1.0, 1.5])
    assert np.array_equal(vector(data, "smpr"), [2.0, -2.0])


def test_cut_off_file_fails(tmp_path):
    table = np.array([[0.0, 1.0], [1e-9, 1.5]])
    write_binary(tmp_path / "a.raw", ["time", "v(vout)"], table, points=3)
    with pytest.raises(RawError):
        read_raw(tmp_path / "a.raw")


def test_missing_vector_fails(tmp_path):
    write_binary(tmp_path / "a.raw", ["time", "v(vout)"], np.zeros((2, 2)))
    with pytest.raises(RawError):
        vector(read_raw(tmp_path / "a.raw"), "smps")


def test_garbage_fails(tmp_path):
    (tmp_path / "a.raw").write_bytes(b"not a raw file\n")
    with pytest.raises(RawError):
        read_raw(tmp_path / "a.raw")
