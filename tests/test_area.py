import os
import re
import sys
from pathlib import Path

import pytest

from nipla.chain import demo, netlist

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import area  # noqa: E402

KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def sizes():
    """Width and height of every macro of our LEF files and the kit's."""
    found = {}
    paths = sorted((ROOT / "lef").glob("*.lef")) + [Path(os.environ["PDK_ROOT"]) / KIT_LEF]
    for path in paths:
        for name, width, height in re.findall(r"^MACRO (\S+)\n(?:.*\n)*?\s+SIZE (\S+) BY (\S+) ;",
                                              path.read_text(), re.MULTILINE):
            found[name] = (float(width), float(height))
    return found


def placed_from_lef(instances):
    table = sizes()
    return {instance.name: (instance.cell, *table[instance.cell]) for instance in instances}


def test_three_bit_chain_against_lef_sizes():
    design = netlist.build(bits=3)
    placed = placed_from_lef(design.instances() + demo.reference(3))
    tmr, reference = area.areas(placed, design)

    # Widths from the LEF SIZE lines: 3 tplat_1 of 16.80, 4 pl_pgen_1 of 35.04, 6 delay gates of
    # 3.84 and 2 sg13g2_buf_1 of 1.92; one sg13g2_tiehi of 1.92 and per bit 3 sg13g2_dfrbpq_1 of
    # 12.96, one sg13g2_o21ai_1 of 2.40 and 2 sg13g2_nand2_1 of 1.92. Rows are 3.78 high.
    assert [instance.cell for instance in design.instances()].count("sg13g2_buf_1") == 2
    assert tmr == pytest.approx((3 * 16.80 + 4 * 35.04 + 6 * 3.84 + 2 * 1.92) * 3.78 / 3)
    assert reference == pytest.approx((1.92 + 3 * (3 * 12.96 + 2.40 + 2 * 1.92)) * 3.78 / 3)


def test_missing_instance_fails():
    design = netlist.build(bits=3)
    placed = placed_from_lef(design.instances() + demo.reference(3))
    del placed["bit2"]
    with pytest.raises(area.AreaError, match="not in the block"):
        area.areas(placed, design)


def test_listing_is_parsed():
    text = "DBU 1000\nINST bit1 tplat_1 16800 3780\nINST ref_tie sg13g2_tiehi 1920 3780\n"
    assert area.parse(text) == {"bit1": ("tplat_1", 16.8, 3.78), "ref_tie": ("sg13g2_tiehi", 1.92, 3.78)}


@pytest.mark.parametrize("text", ["", "INST bit1 tplat_1 16800 3780\n", "DBU 1000\nINST bit1 tplat_1 16800\n",
                                  "DBU 1000\n"])
def test_garbled_listing_fails(text):
    with pytest.raises(area.AreaError):
        area.parse(text)


def test_missing_database_fails(tmp_path):
    with pytest.raises(area.AreaError, match="no routed database"):
        area.listing(tmp_path / "6_final.odb")


def test_signed_off_netlist_is_read(tmp_path):
    path = tmp_path / "tmr_chain32.spice"
    path.write_text(".subckt tmr_chain32 CLK D Q VDD VSS\nX0 a b c VSS sg13_lv_nmos w=0.3u l=0.13u\n"
                    "X1 a b c VDD sg13_lv_pmos w=0.3u l=0.13u\n.ends\n")
    assert area.signed_off(path, "tmr_chain32") == 2


@pytest.mark.parametrize("text", ["", ".subckt other CLK D Q VDD VSS\n.ends\n",
                                  ".subckt tmr_chain32 CLK D VDD VSS\nX0 a b c VSS sg13_lv_nmos\n.ends\n",
                                  ".subckt tmr_chain32 CLK D Q VDD VSS\n.ends\n"])
def test_wrong_signed_off_netlist_fails(tmp_path, text):
    path = tmp_path / "tmr_chain32.spice"
    path.write_text(text)
    with pytest.raises(area.AreaError):
        area.signed_off(path, "tmr_chain32")
