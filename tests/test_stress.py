import numpy as np
import pytest

from hatch.measure import MeasureError
from hatch.stress import flatten, read_ascii_raw, subcircuits, worst_stress

NETLIST = """
.subckt inner a y vdd vss
Xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ; pull-up
Xn y a vss vss sg13_lv_nmos w=1u
+ l=0.13u
.ends
.subckt outer in out VDD VSS
X1 in mid VDD VSS inner
X2 mid out VDD VSS inner
Rload out VSS 1k
.ends
"""


def test_flatten_names_nodes_as_ngspice():
    library = subcircuits(NETLIST)
    devices = dict(flatten(library, "outer", ["a", "b", "supply", "0"], "xdut"))
    assert devices["xdut.x1.xp"] == ["xdut.mid", "a", "supply", "supply"]
    assert devices["xdut.x2.xn"] == ["b", "xdut.mid", "0", "0"]
    assert len(devices) == 4


def test_worst_pair_in_both_orders():
    time = np.linspace(0, 1, 11)
    devices = [("x.one", ["a", "b", "0", "0"]), ("x.two", ["c", "d", "0", "0"])]
    for high, low in ((1.6, 1.2), (1.2, 1.6)):
        waves = {"time": time, "a": np.full(11, high), "b": np.zeros(11),
                 "c": np.full(11, low), "d": np.zeros(11)}
        value, device, pair = worst_stress(devices, waves, 0.0)
        assert value == pytest.approx(1.6)
        assert device == ("x.one" if high > low else "x.two")


def test_missing_node_refused():
    with pytest.raises(MeasureError, match="not saved"):
        worst_stress([("x.one", ["a", "zz", "0", "0"])], {"time": np.zeros(2), "a": np.zeros(2)}, 0)


RAW = """Title: t
Date: now
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\tv(x1.b)\tvoltage
Values:
 0\t0.000e+00
\t1.0
\t2.0
 1\t1.000e-09
\t1.5
\t2.5
"""


def test_ascii_raw(tmp_path):
    path = tmp_path / "r.raw"
    path.write_text(RAW)
    waves = read_ascii_raw(path)
    assert waves["x1.b"][1] == 2.5 and waves["time"][1] == 1e-9


def test_ascii_raw_truncated_refused(tmp_path):
    path = tmp_path / "r.raw"
    path.write_text(RAW.rsplit("\n", 3)[0])
    with pytest.raises(MeasureError):
        read_ascii_raw(path)
    with pytest.raises(MeasureError, match="missing"):
        read_ascii_raw(tmp_path / "none.raw")


DECK = """stress test deck
.include cells.spice
Xdut in out supply 0 inner
"""

WAKE = """Title: t
Date: now
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(in)\tvoltage
\t2\tv(out)\tvoltage
\t3\tv(supply)\tvoltage
Values:
 0\t0.000e+00
\t0.0
\t1.2
\t1.2
 1\t1.000e-09
\t1.8
\t0.0
\t1.3
"""


def run_main(folder, monkeypatch, capsys):
    from hatch import stress
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = stress.main()
    return code, capsys.readouterr().out


def test_main_prints_worst_of_the_wake(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "wake.raw").write_text(WAKE)
    code, out = run_main(tmp_path, monkeypatch, capsys)
    # the inverter's gate at 1.8 V against its grounded source is the worst pair
    assert code == 0
    assert "vmax_v = 1.8000" in out and "devices = 2" in out


def test_main_refuses_a_missing_record(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(NETLIST)
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code == 1 and "vmax_v" not in out
