import importlib

import klayout.db as db
import pytest

from nipla import template
from nipla.layout.__main__ import CELLS


def test_kit_cells_match_template():
    assert template.check_kit() == {cell: {} for cell in template.KIT_CELLS}


def shifted_copy(tmp_path, layer, dy):
    layout = db.Layout()
    layout.read(str(template.kit_gds()))
    cell = layout.cell("sg13g2_inv_1")
    index = layout.find_layer(*template.LAYERS[layer])
    cell.shapes(index).transform(db.Trans(0, round(dy / layout.dbu)))
    path = tmp_path / "inv.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("layer, key", [("NWell", "nwell_bottom"), ("pSD", "psd_pmos_bottom")])
def test_value_one_grid_step_off_fails(tmp_path, layer, key):
    path = shifted_copy(tmp_path, layer, template.GRID)
    found = template.differences(template.measure(path, "sg13g2_inv_1"))
    assert key in found


def test_width_off_site_grid_fails():
    figures = dict(template.expected(), width_sites=0.005)
    assert "width_sites" in template.differences(figures)


def test_missing_figure_fails():
    figures = template.expected()
    del figures["rail_width"]
    with pytest.raises(template.TemplateError):
        template.differences(figures)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(template.TemplateError):
        template.measure(tmp_path / "none.gds", "sg13g2_inv_1")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(template.TemplateError):
        template.measure(path, "sg13g2_inv_1")


def test_missing_cell_fails():
    with pytest.raises(template.TemplateError):
        template.measure(template.kit_gds(), "nokit_inv_1")


@pytest.mark.parametrize("name", CELLS)
def test_own_cells_keep_template(tmp_path, name):
    path = importlib.import_module(f"nipla.layout.{name}").draw().write(tmp_path)
    assert template.differences(template.measure(path, name)) == {}
