import subprocess

import numpy as np
import pytest

from lugsail import mismatch

MODELS = "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"


def draws(tmp_path, seed, count=200, sigma=0.012):
    cell = ".subckt one d g\nNn d g 0 0 nmos_lvt l=20n nfin=1 $ one fin\n.ends\n"
    instances = "\n".join(f"x{index} d g one" for index in range(count))
    prints = "\n".join(f"print @n.x{index}.nn[delvtrand]" for index in range(count))
    deck = "\n".join([
        "* draws", mismatch.seed_option(seed), f".include {MODELS}", mismatch.offsets(cell, sigma),
        "vd d 0 0.7", "vg g 0 0.7", instances,
        ".control", f"pre_osdi {OSDI}", "op", prints, ".endc", ".end"])
    path = tmp_path / f"draws{seed}.sp"
    path.write_text(deck)
    output = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True).stdout
    values = [float(line.split("=")[1]) for line in output.splitlines() if "[delvtrand]" in line and "=" in line]
    assert len(values) == count
    return np.array(values)


def test_draws_have_the_stated_sigma_and_repeat_by_seed(tmp_path):
    first = draws(tmp_path, 3)
    assert abs(first.std() - 0.012) < 0.0015
    assert abs(first.mean()) < 0.0025
    assert len(set(first)) == len(first)
    assert np.array_equal(first, draws(tmp_path, 3))
    assert not np.allclose(first, draws(tmp_path, 4))


def test_half_sigma_halves_the_spread(tmp_path):
    assert abs(draws(tmp_path, 3, sigma=0.006).std() - 0.006) < 0.0008


def test_every_device_gets_one_draw_before_its_comment():
    text = (".subckt a x y\nNa x y 0 0 nmos_lvt l=20n\n+ nfin=2 $ two fins\nr1 x y 1k\n"
            "nb x y 0 0 pmos_lvt l=20n nfin=1\n.ends\n")
    result = mismatch.offsets(text)
    assert result.count("delvtrand") == 2
    assert "nfin=2 delvtrand={agauss(0,0.012,1)} $ two fins" in result
    assert "r1 x y 1k\n" in result


def test_garbled_inputs_are_refused():
    with pytest.raises(mismatch.MismatchError):
        mismatch.offsets("r1 a b 1k\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.offsets("Na x y 0 0 nmos_lvt delvtrand=0.01\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.offsets("Na x y 0 0 nmos_lvt\n", sigma=0)
    for seed in (0, -1, 1.5):
        with pytest.raises(mismatch.MismatchError):
            mismatch.seed_option(seed)


def test_the_switch_takes_only_zero_or_one(monkeypatch):
    monkeypatch.delenv("MISMATCH", raising=False)
    assert mismatch.requested() is False
    monkeypatch.setenv("MISMATCH", "1")
    assert mismatch.requested() is True
    monkeypatch.setenv("MISMATCH", "yes")
    with pytest.raises(mismatch.MismatchError):
        mismatch.requested()


RUN = (".subckt one d g\nNa d g 0 0 nmos_lvt l=20n nfin=1\nNb d g 0 0 nmos_lvt l=20n nfin=1\n"
       "Nc d g 0 0 nmos_lvt l=20n nfin=2\nNd g d 0 0 nmos_lvt l=20n nfin=1\n.ends\n")


def offsets_of(tmp_path, text, devices, name):
    deck = "\n".join([
        "* merge", mismatch.seed_option(7), f".include {MODELS}", text,
        "vd d 0 0.7", "vg g 0 0.7", "x1 d g one", "x2 d g one",
        ".control", f"pre_osdi {OSDI}", "op",
        *[f"print @n.x{instance}.{device}[delvtrand]" for instance in (1, 2) for device in devices],
        ".endc", ".end"])
    path = tmp_path / f"{name}.sp"
    path.write_text(deck)
    output = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True).stdout
    values = [float(line.split("=")[1]) for line in output.splitlines() if "[delvtrand]" in line and "=" in line]
    assert len(values) == 2 * len(devices)
    return np.array(values).reshape(2, len(devices))


def test_a_merged_run_takes_the_fin_weighted_mean_of_the_same_draws(tmp_path):
    single = offsets_of(tmp_path, mismatch.offsets(RUN, merge=False), ["na", "nb", "nc", "nd"], "single")
    merged_text = mismatch.offsets(RUN)
    assert "nfin=4 delvtrand={(agauss(0,0.012,1)+agauss(0,0.012,1)+2*agauss(0,0.012,1))/4}" in merged_text
    merged = offsets_of(tmp_path, merged_text, ["na", "nd"], "merged")
    for instance in range(2):
        assert merged[instance, 0] == pytest.approx(np.dot(single[instance, :3], [1, 1, 2]) / 4, abs=1e-7)
        assert merged[instance, 1] == pytest.approx(single[instance, 3], abs=1e-8)
    assert not np.allclose(merged[0], merged[1])


def test_only_consecutive_alike_devices_merge():
    text = ".subckt a x y\nNa x y 0 0 nmos_lvt nfin=1\nr1 x y 1k\nNb x y 0 0 nmos_lvt nfin=1\n" \
           "Nc x y 0 0 nmos_lvt l=30n nfin=1\nNd x y 0 0 nmos_lvt l=30n nfin=3\n.ends\n"
    result = mismatch.offsets(text)
    assert result.count("delvtrand") == 3
    assert "Nc x y 0 0 nmos_lvt l=30n nfin=4 delvtrand={(agauss(0,0.012,1)+3*agauss(0,0.012,1))/4}" in result
    assert mismatch.offsets(text, merge=False).count("delvtrand") == 4
