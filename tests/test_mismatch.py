import numpy as np
import pytest

from bench import mismatch

CHILD = """* child
.subckt child a b vdd vss
N1 a b vss vss nmos_rvt l=20n nfin=4
N2 a b vdd vdd pmos_rvt l=20n nfin=2
+ m=2
R1 a b 1k
.ends
"""
PARENT = """.subckt parent in out vdd vss
Xleft in mid vdd vss child
Xright mid out vdd vss child
Xkit vss vdd in out BUFx2_ASAP7_75t_R
Nload out in vss vss nmos_rvt l=20n nfin=1
.ends
"""


def library():
    return mismatch.subcircuits(CHILD + PARENT)


def test_subcircuits_join_continuations():
    found = library()
    assert sorted(found) == ["child", "parent"]
    assert any("m=2" in line and line.startswith("N2") for line in found["child"][1])


@pytest.mark.parametrize("text", [".subckt a x\n.ends\n.subckt a y\n.ends\n", ".subckt a x\nN1 x\n", ".ends\n",
                                  ".subckt a x\n.subckt b y\n.ends\n.ends\n"])
def test_subcircuits_refuse_garbled_netlists(text):
    with pytest.raises(mismatch.NetlistError):
        mismatch.subcircuits(text)


def test_fins_count_nfin_times_m():
    assert mismatch.fins("Nleg d g s b nmos_rvt l=20n nfin=6 m=11") == 66
    assert mismatch.fins("Nleg d g s b nmos_rvt l=20n nfin=6") == 6
    with pytest.raises(mismatch.NetlistError):
        mismatch.fins("Nleg d g s b nmos_rvt l=20n")
    with pytest.raises(mismatch.NetlistError):
        mismatch.fins("Nleg d g s b nmos_rvt l=20n nfin=two")


def test_sigma_falls_with_the_root_of_the_fins():
    assert mismatch.sigma(1) == pytest.approx(30e-3)
    assert mismatch.sigma(4) == pytest.approx(15e-3)


def test_copy_gives_every_instance_its_own_offsets():
    name, text, offsets = mismatch.copy(library(), "parent", "s3", 3)
    assert name == "parent_s3"
    assert ".subckt child_s3_xleft " in text and ".subckt child_s3_xright " in text
    assert "Xleft in mid vdd vss child_s3_xleft" in text
    assert "Xkit vss vdd in out BUFx2_ASAP7_75t_R" in text
    assert text.count("delvtrand=") == 5 == len(offsets)
    assert "R1 a b 1k\n" in text
    left = [offsets[f"parent.xleft.{device}"] for device in ("N1", "N2")]
    right = [offsets[f"parent.xright.{device}"] for device in ("N1", "N2")]
    assert left != right


def test_copy_is_fixed_by_its_seed():
    assert mismatch.copy(library(), "parent", "a", 7)[1] == mismatch.copy(library(), "parent", "a", 7)[1]
    assert mismatch.copy(library(), "parent", "a", 7)[2] != mismatch.copy(library(), "parent", "a", 8)[2]


def test_copy_draws_the_stated_sigma():
    body = "\n".join(f"N{k} a b vss vss nmos_rvt l=20n nfin=4" for k in range(3000))
    found = mismatch.subcircuits(f".subckt many a b vss\n{body}\n.ends\n")
    offsets = np.array(list(mismatch.copy(found, "many", "s0", 0)[2].values()))
    assert abs(np.mean(offsets)) < 1e-3
    assert np.std(offsets) == pytest.approx(15e-3, rel=0.05)


def test_copy_refuses_a_missing_block_or_a_second_offset():
    with pytest.raises(mismatch.NetlistError):
        mismatch.copy(library(), "nothing", "s0", 0)
    found = mismatch.subcircuits(".subckt one a\nN1 a a a a nmos_rvt nfin=1 delvtrand=0.01\n.ends\n")
    with pytest.raises(mismatch.NetlistError):
        mismatch.copy(found, "one", "s0", 0)
