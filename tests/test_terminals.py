# ============================================================================
# test_terminals.py   Tests of transistor terminal voltages
# ============================================================================
import numpy as np
import pytest

from havcap import post, terminals
from havcap.raw import RawError
from test_raw import write_binary

NETLIST = """* test deck
.subckt pair a b vdd vss
XN1 a b vss vss sg13_hv_nmos w=1u l=0.45u
XP1 a b vdd vdd sg13_hv_pmos w=1u l=0.45u
R1 a n1 1k
.ends pair
.subckt top in out vdd
xcell in mid vdd 0 pair
xload mid out vdd 0 pair
.ends top
xdut in out vdd top
.end
"""


def test_devices_are_named_and_wired_as_ngspice_flattens_them():
    found = {device.name: device for device in terminals.devices(NETLIST, ("pair",))}
    assert sorted(found) == ["xdut.xcell.xn1", "xdut.xcell.xp1", "xdut.xload.xn1", "xdut.xload.xp1"]
    assert found["xdut.xcell.xn1"].nodes == ("in", "xdut.mid", "0", "0")
    assert found["xdut.xload.xp1"].nodes == ("xdut.mid", "out", "vdd", "vdd")
    assert found["xdut.xload.xp1"].cells == ("top", "pair")


def test_devices_outside_the_named_cells_are_left_out():
    with pytest.raises(terminals.NetlistError):
        terminals.devices(NETLIST, ("comparator",))


def test_garbled_netlists_fail():
    with pytest.raises(terminals.NetlistError):
        terminals.devices(NETLIST.replace(".ends top\n", ""), ("pair",))
    with pytest.raises(terminals.NetlistError):
        terminals.devices(NETLIST.replace("xcell in mid vdd 0 pair", "xcell in mid vdd pair"), ("pair",))
    with pytest.raises(terminals.NetlistError):
        terminals.devices("+ a b\n" + NETLIST, ("pair",))


def record(gate_peak, drain_dip):
    """in, mid, out and vdd over three points; the peak between two terminals is known."""
    return {"time": np.array([0.0, 1e-9, 2e-9]),
            "v(vdd)": np.array([3.6, 3.6, 3.6]),
            "v(in)": np.array([0.0, 3.6, 0.0]),
            "v(xdut.mid)": np.array([3.6, gate_peak, 3.6]),
            "v(out)": np.array([0.0, drain_dip, 0.0])}


def test_peak_is_the_widest_spread_of_any_two_terminals():
    found = terminals.devices(NETLIST, ("pair",))
    peaks = terminals.peak_voltages(found, record(4.2, -0.3))
    # xcell: mid (its gate b) at 4.2 V against avss; xload: mid at 4.2 V against out at -0.3 V
    assert peaks["xdut.xcell.xn1"] == pytest.approx(4.2)
    assert peaks["xdut.xload.xn1"] == pytest.approx(4.5)
    assert peaks["xdut.xload.xp1"] == pytest.approx(4.5)
    # the worst is found whichever device carries it
    peaks = terminals.peak_voltages(found, record(3.6, -1.2))
    assert max(peaks, key=peaks.get).startswith("xdut.xload")
    assert max(peaks.values()) == pytest.approx(4.8)


def test_missing_node_fails():
    data = record(3.6, 0.0)
    del data["v(out)"]
    with pytest.raises(RawError):
        terminals.peak_voltages(terminals.devices(NETLIST, ("pair",)), data)


def stress_run(folder, gate_peak):
    (folder / "cells.spice").write_text(NETLIST.split("xdut")[0].replace("* test deck\n", ""))
    (folder / "run.sp").write_text("* run\n.include cells.spice\nxdut in out vdd top\n.end\n")
    data = record(gate_peak, 0.0)
    names = list(data)
    write_binary(folder / "stress.raw", names, np.column_stack([data[name] for name in names]))
    return folder


def test_stress_figures_inline_the_run_cells(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(post, "STRESS_CELLS", ("pair",))
    post.stress_figures(stress_run(tmp_path, 4.0))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["terminal_peak_v"]) == pytest.approx(4.0)
    assert figures["devices"] == "4"
