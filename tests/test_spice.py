import pytest

from nipla import spice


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
