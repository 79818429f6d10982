import pytest

from lugsail.netlist import NetlistError, device_count, run_statistics, subcircuits

TEXT = """
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
cw y vss {cwire}
.ends
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss
+ inv
Nextra y a vss vss nmos_lvt l=20n nfin=1
.ends pair
.subckt top a y vdd vss
xa a b vdd vss pair
xb b y vdd vss pair
.ends
"""


def test_counts_through_the_hierarchy():
    cells = subcircuits(TEXT)
    assert device_count(cells, "inv") == 2
    assert device_count(cells, "pair") == 5
    assert device_count(cells, "TOP") == 10


def test_unknown_and_garbled_netlists_fail():
    cells = subcircuits(TEXT)
    with pytest.raises(NetlistError):
        device_count(cells, "missing")
    with pytest.raises(NetlistError):
        device_count(subcircuits(".subckt a x\nx1 x b\n.ends\n"), "a")
    with pytest.raises(NetlistError):
        subcircuits(".subckt a x\nNn x x x x nmos_lvt\n")
    with pytest.raises(NetlistError):
        subcircuits(".ends\n")


def test_run_statistics():
    log = "Accepted timepoints = 10012\nTransient analysis time = 1.44051\n"
    assert run_statistics(log) == (10012, pytest.approx(1.44051))
    with pytest.raises(NetlistError):
        run_statistics("Accepted timepoints = 10\n")
