import pytest

from lugsail.netlist import NetlistError, device_count, load_stand_in, run_statistics, subcircuits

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


DETECTOR = """.subckt det in0 in1 clk dec vdd vss
r0 in0 avg0 {40k*rscale}
c0 avg0 vss {150f*cscale}
r1 in1 avg1 40k
c1 avg1 vss 150f
rplus avg0 plus 40k
cplus plus vss 200f
Nt0 avg0 clk plus vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,0.012,1)}
Nt1 avg1 clk plus vss nmos_lvt l=20n
+ nfin=1 delvtrand={agauss(0,0.012,1)} $ second half
Nq dec clk vdd vdd pmos_lvt l=20n nfin=1
.ends
.subckt other a vss
Nx a a vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,0.012,1)}
.ends
"""


def test_load_stand_in_keeps_the_inputs_and_every_draw():
    text, draws = load_stand_in(DETECTOR, "det", "detload", {"in0", "in1", "avg0", "avg1", "vss"})
    assert draws == 2
    assert text.splitlines() == [
        ".subckt detload in0 in1 clk dec vdd vss",
        "r0 in0 avg0 {40k*rscale}", "c0 avg0 vss {150f*cscale}", "r1 in1 avg1 40k", "c1 avg1 vss 150f",
        "rdraw0 draw vss {1e15*(1+agauss(0,0.012,1))}", "rdraw1 draw vss {1e15*(1+agauss(0,0.012,1))}",
        ".ends"]
    # without offsets nothing is drawn
    plain = DETECTOR.replace(" delvtrand={agauss(0,0.012,1)}", "")
    assert load_stand_in(plain, "det", "detload", {"in0", "avg0", "vss"}) == (
        ".subckt detload in0 in1 clk dec vdd vss\nr0 in0 avg0 {40k*rscale}\nc0 avg0 vss {150f*cscale}\n.ends\n", 0)


def test_load_stand_in_refuses_a_missing_or_garbled_cell():
    with pytest.raises(NetlistError):
        load_stand_in(DETECTOR, "nodet", "detload", {"vss"})
    with pytest.raises(NetlistError):
        load_stand_in(DETECTOR.replace(".ends\n.subckt other", ".subckt other"), "det", "detload", {"vss"})
    with pytest.raises(NetlistError):
        load_stand_in(DETECTOR.split(".ends")[0], "det", "detload", {"vss"})
    with pytest.raises(NetlistError):
        load_stand_in(DETECTOR.replace("nfin=1 delvtrand", "delvtrand={agauss(0,0.01,1)} delvtrand", 1), "det",
                      "detload", {"vss"})
