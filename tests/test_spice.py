import pytest

from nipla import spice
from nipla.study import pulse_width


def test_figures_are_read():
    assert spice.figures("width = 1.5e-10\npeak               =  1.1 at=  2e-9\n", ["width", "peak"]) == \
        {"width": 1.5e-10, "peak": 1.1}


@pytest.mark.parametrize("output", [
    "Error on line 3 :\nwidth = 1e-10",
    " meas tran width trig v(far) val=0.6 rise=1 targ v(far) val=0.6 fall=1 failed!\nwidth = 1e-10",
    "width = 1.0e-10x",
    "width = nan",
    "peak = 1.0",
])
def test_bad_output_fails(output):
    with pytest.raises(spice.SpiceError):
        spice.figures(output, ["width"])


def test_devices_become_subcircuit_calls(tmp_path):
    cdl = tmp_path / "cell.cdl"
    cdl.write_text(".SUBCKT cell A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n.ENDS\n")
    assert "\nXMN0 Y A VSS VSS" in spice.subcircuit(cdl)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(spice.SpiceError):
        spice.kit()


def measured(tmp_path, points, vdd=1.2):
    deck = f"""* measures on an ideal pulse
vp far 0 pwl({points})
.control
tran 0.5p 3n
{pulse_width.edge_measures("far", vdd)}
print width rise fall peak
.endc
.end
"""
    return spice.run(deck, tmp_path, ["width", "rise", "fall", "peak"])


@pytest.mark.parametrize("width_ps, edge_ps", [(200, 100), (100, 100)])
def test_pulse_measures_match_hand_values(tmp_path, width_ps, edge_ps):
    found = measured(tmp_path, pulse_width.pulse(width_ps, edge_ps, 1.2))
    assert found["width"] == pytest.approx(width_ps * 1e-12, abs=0.5e-12)
    assert found["rise"] == pytest.approx(0.6 * edge_ps * 1e-12, abs=0.5e-12)
    assert found["fall"] == pytest.approx(0.6 * edge_ps * 1e-12, abs=0.5e-12)
    assert found["peak"] == pytest.approx(1.2, abs=1e-3)


def test_runt_pulse_fails(tmp_path):
    # 58 ps on 100 ps edges peaks at 0.79 of VDD, just short of the 80 % point
    points = pulse_width.pulse(58, 100, 1.2)
    assert float(points.split()[5]) == pytest.approx(0.79 * 1.2)
    with pytest.raises(spice.SpiceError):
        measured(tmp_path, points)


def test_pulse_that_never_crosses_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        measured(tmp_path, "0 0 1n 0.5 2n 0")
