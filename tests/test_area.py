import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

from area import AreaError, block_area, macro_sizes, subcircuits, top_split, value  # noqa: E402

LEF = """MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END sg13g2_inv_1
MACRO sg13g2_buf_4
  SIZE 3.84 BY 3.78 ;
END sg13g2_buf_4
"""

NETLIST = """.subckt cell in out vdd vss
xn out in vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ 1 um2
xp out in vdd vdd sg13_lv_pmos w=4u
+ l=0.25u m=3 $ 3 um2
xc out vss cap_cmim w=10u l=10u $ 100 um2
cw out vss 5f
.ends
.subckt top a b vdd vss
xa a m vdd vss cell
xb m b vdd vss cell m=2
xi b c vdd vss sg13g2_inv_1
.ends
"""


def test_values_with_suffixes():
    assert value("2u") == pytest.approx(2e-6)
    assert value("0.13u") == pytest.approx(1.3e-7)
    assert value("3") == 3
    assert value("1meg") == pytest.approx(1e6)
    with pytest.raises(AreaError, match="not a number"):
        value("2uu")


def test_known_block_areas():
    circuits = subcircuits(NETLIST)
    cells = macro_sizes(LEF)
    assert block_area("cell", circuits, cells) == pytest.approx(104e-12)
    assert block_area("top", circuits, cells) == pytest.approx(3 * 104e-12 + 1.44 * 3.78e-12)


def test_top_split_counts_instances():
    split = top_split(subcircuits(NETLIST), macro_sizes(LEF), top="top")
    assert split["cell"][0] == 2
    assert split["cell"][1] == pytest.approx(312e-12)
    assert split["kit cells"] == (1, pytest.approx(1.44 * 3.78e-12))


def test_missing_length_fails():
    with pytest.raises(AreaError, match="sg13_lv_nmos has no l"):
        circuits = subcircuits(".subckt c a b\nxn a b b b sg13_lv_nmos w=1u\n.ends\n")
        block_area("c", circuits, {})


def test_unknown_master_fails():
    circuits = subcircuits(".subckt c a b\nxn a b nothing_here\n.ends\n")
    with pytest.raises(AreaError, match="no subcircuit nothing_here"):
        block_area("c", circuits, {})


def test_unclosed_subcircuit_fails():
    with pytest.raises(AreaError, match="not closed"):
        subcircuits(".subckt c a b\nxn a b b b sg13_lv_nmos w=1u l=1u\n")


def test_self_instance_fails():
    circuits = subcircuits(".subckt c a b\nxs a b c\n.ends\n")
    with pytest.raises(AreaError, match="instantiates itself"):
        block_area("c", circuits, {})


def test_library_without_sizes_fails():
    with pytest.raises(AreaError, match="no macro"):
        macro_sizes("MACRO x\nEND x\n")
