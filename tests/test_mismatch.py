import numpy as np
import pytest

from characterise import mismatch

CELLS = """
.subckt leaf a b vdd vss
N1 a b vss vss nmos_lvt l=20n nfin=4
N2 a b vdd vdd pmos_lvt l=20n nfin=2 nf=2 m=4 $ sixteen fins
Rload a vdd 1k
.ends leaf
.subckt pair in out vdd vss
xone in mid vdd vss leaf
xtwo mid out vdd vss
+ leaf
.ends pair
"""


def test_every_device_of_every_copy_gets_its_own_shift():
    text, name, record = mismatch.draw(CELLS, "pair", "s1", 30.0, np.random.default_rng(5))
    assert name == "pair_s1"
    assert text.count(".subckt") == 3
    assert "pair_s1_xone" in text and "pair_s1_xtwo" in text
    assert len(record) == 4
    assert len({shift for _, _, shift in record}) == 4
    assert text.count("delvtrand=") == 4
    assert "Rload a vdd 1k\n" in text


def test_sigma_follows_the_fins():
    rng = np.random.default_rng(7)
    shifts = {4: [], 16: []}
    for k in range(400):
        _, _, record = mismatch.draw(CELLS, "leaf", f"k{k}", 30.0, rng)
        for _, fins, shift in record:
            shifts[int(fins)].append(shift)
    assert np.std(shifts[4]) == pytest.approx(0.015, rel=0.1)
    assert np.std(shifts[16]) == pytest.approx(0.0075, rel=0.1)


def test_same_seed_same_draw_and_other_seed_differs():
    first = mismatch.draw(CELLS, "pair", "a", 30.0, np.random.default_rng(1))[0]
    again = mismatch.draw(CELLS, "pair", "a", 30.0, np.random.default_rng(1))[0]
    other = mismatch.draw(CELLS, "pair", "a", 30.0, np.random.default_rng(2))[0]
    assert first == again and first != other


def test_missing_cell_and_device_without_fins_fail():
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(CELLS, "nothere", "a", 30.0, np.random.default_rng(1))
    bad = ".subckt bad a b\nN1 a b 0 0 nmos_lvt l=20n\n.ends bad\n"
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(bad, "bad", "a", 30.0, np.random.default_rng(1))
    with pytest.raises(mismatch.MismatchError):
        mismatch.subcircuits(".subckt open a b\nN1 a b 0 0 nmos_lvt nfin=2\n")


# device counts given as parameter expressions

SCALED = """
.subckt stage inp out vss params: stage=1
.param copies={stage==1 ? 4 : stage==2 ? 1 : 1/0}
.param runit={stage==1 ? 4k : 800}
Ninp out inp vss vss nmos_slvt l=20n nfin=120 m={copies}
Rdeg out vss {runit/2}
.ends stage
.subckt pair a b vss
Xfirst a b vss stage stage=1
Xsecond b a vss stage stage=2
.ends pair
"""


def test_expression_counts_are_taken_per_instance():
    _, _, record = mismatch.draw(SCALED, "pair", "t", 30.0, np.random.default_rng(3))
    fins = {path.split(".")[1]: count for path, count, _ in record}
    assert fins == {"Xfirst": 480.0, "Xsecond": 120.0}


def test_expression_values_with_suffixes_and_conditions():
    scope = {"stage": "2", "copies": "{stage==1 ? 4 : 2}", "runit": "{stage==1 ? 4k : 800}"}
    assert mismatch.evaluate("{copies*runit/2}", scope) == pytest.approx(800.0)
    assert mismatch.evaluate("{2.6g}", {}) == pytest.approx(2.6e9)
    assert mismatch.evaluate("{1meg + 5m}", {}) == pytest.approx(1e6 + 5e-3)
    assert mismatch.evaluate("{stage==2 && copies==2 ? 1 : 0}", scope) == 1.0


def test_unknown_stage_or_name_fails_the_draw():
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(SCALED.replace("stage=2", "stage=3"), "pair", "t", 30.0,
                      np.random.default_rng(3))
    with pytest.raises(mismatch.MismatchError):
        mismatch.device_fins("N1 d g s b nmos_slvt nfin=120 m={copies}")
    with pytest.raises(mismatch.MismatchError):
        mismatch.device_fins("N1 d g s b nmos_slvt nfin=120 m={copies}", {"stage": "1"})
