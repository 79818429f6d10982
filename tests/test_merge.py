from lugsail import netlist

CELL = """.subckt inv a y vdd vss
* stage
Nn_0 y a vss vss nmos_lvt l=40n nfin=1 $ 1 of 3 fins
Nn_1 y a vss vss nmos_lvt l=40n nfin=1 $ 1 of 3 fins
Np_0 y a vdd vdd pmos_lvt l=40n nfin=2
Nn_2 y a vss vss nmos_lvt
+ l=40n nfin=1
Nlong y a vss vss nmos_lvt l=60n nfin=1
Nother y a x vss nmos_lvt l=40n nfin=1
rload y vss 1k
.ends
.subckt buf a y vdd vss
Nn_0 y a vss vss nmos_lvt l=40n nfin=1
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "nN"]


def test_parallel_fins_become_one_device_named_after_the_first():
    merged = devices(netlist.merge_parallel(CELL))
    names = [words[0] for words in merged]
    assert names == ["Nn_0", "Np_0", "Nlong", "Nother", "Nn_0"]
    assert merged[0][-1] == "nfin=3" and merged[1][-1] == "nfin=2"
    assert merged[2][-1] == "nfin=1" and merged[3][-1] == "nfin=1"


def test_other_elements_and_subcircuit_bounds_stay():
    text = netlist.merge_parallel(CELL)
    assert "rload y vss 1k" in text
    assert text.count(".subckt") == 2 and text.count(".ends") == 2


def test_devices_with_an_offset_or_an_expression_are_kept_apart():
    cell = ".subckt c a y vss\nNa y a vss vss nmos_lvt nfin=1 delvtrand=0.01\nNb y a vss vss nmos_lvt nfin=1 delvtrand=0.01\n" \
        "Nc y a vss vss nmos_lvt nfin={k}\nNd y a vss vss nmos_lvt nfin={k}\n.ends\n"
    assert [words[0] for words in devices(netlist.merge_parallel(cell))] == ["Na", "Nb", "Nc", "Nd"]


def test_fin_count_is_kept():
    cells = netlist.subcircuits(CELL)
    merged = netlist.subcircuits(netlist.merge_parallel(CELL))
    for name in cells:
        fins = [sum(float(word.split("=")[1]) for word in words if word.startswith("nfin=")) or 1.0
                for words in cells[name] if words[0][0] in "nN"]
        kept = [float(words[-1].split("=")[1]) for words in merged[name] if words[0][0] in "nN"]
        assert sum(fins) == sum(kept)
