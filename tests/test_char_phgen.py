import pytest

from nipla import spice
from nipla.char import phgen

VDD = 1.2
AT = {"clk_rise": 2.0, "clk_fall": 5.1, "stop": 5.7}
STEP = 0.001


class Probe:
    """Waves of one instance on a 1 ps grid: CLK, four pulses and no supply current."""

    def __init__(self, pulses):
        count = int(AT["stop"] / STEP) + 1
        self.time = [index * STEP for index in range(count)]
        self.waves = {"CLK": [self.edge(t, AT["clk_rise"], AT["clk_fall"]) for t in self.time]}
        for pin, (rise, fall, top) in pulses.items():
            self.waves[pin] = [top * self.edge(t, rise, fall) / VDD for t in self.time]

    @staticmethod
    def edge(t, rise, fall, ramp=0.05):
        up = min(max((t - rise) / ramp + 0.5, 0.0), 1.0)
        down = min(max((t - fall) / ramp + 0.5, 0.0), 1.0)
        return VDD * (up - down)

    def voltage(self, pin, index):
        return self.waves[pin]

    def supply(self, index):
        return [0.0] * len(self.time)


def sequence(**changes):
    pulses = {"P1": (2.3, 2.5, VDD), "P2": (2.7, 2.9, VDD), "P3": (3.1, 3.3, VDD), "P4": (3.5, 3.7, VDD)}
    pulses.update(changes)
    return Probe(pulses)


def test_each_phase_is_timed_from_the_clock_edge():
    found, energy, idle = phgen.phase_figures(sequence(), 0, VDD, 0.1, AT)
    assert found["P1"]["rise"] == pytest.approx(0.3, abs=2e-3)
    assert found["P4"]["fall"] == pytest.approx(1.7, abs=2e-3)
    assert found["P2"]["fall"] - found["P2"]["rise"] == pytest.approx(0.2, abs=2e-3)
    assert energy == pytest.approx(-phgen.PHASES * 0.1 * VDD * VDD)


def test_phase_that_rises_before_the_one_ahead_falls_fails():
    with pytest.raises(phgen.PhaseError, match="before the previous phase fell"):
        phgen.phase_figures(sequence(P3=(2.85, 3.3, VDD)), 0, VDD, 0.1, AT)


def test_phase_just_after_the_one_ahead_passes():
    phgen.phase_figures(sequence(P3=(2.91, 3.3, VDD)), 0, VDD, 0.1, AT)


def test_runt_phase_fails():
    with pytest.raises(phgen.PhaseError, match="peaks"):
        phgen.phase_figures(sequence(P2=(2.7, 2.9, 0.85 * VDD)), 0, VDD, 0.1, AT)


def test_second_pulse_fails():
    probe = sequence()
    again = [Probe.edge(t, 4.5, 4.6) for t in probe.time]
    probe.waves["P2"] = [max(first, second) for first, second in zip(probe.waves["P2"], again)]
    with pytest.raises(phgen.PhaseError, match="rises again"):
        phgen.phase_figures(probe, 0, VDD, 0.1, AT)


def test_missing_phase_fails():
    probe = sequence()
    probe.waves["P4"] = [0.0] * len(probe.time)
    with pytest.raises(phgen.PhaseError):
        phgen.phase_figures(probe, 0, VDD, 0.1, AT)


def test_window_covers_the_sequence_at_each_corner():
    for corner, window in phgen.SEQUENCE.items():
        at = phgen.events(0.1, corner)
        assert at["clk_fall"] - at["clk_rise"] == pytest.approx(0.1 + window)
        assert at["stop"] > at["clk_fall"]
    with pytest.raises(KeyError):
        phgen.events(0.1, "nokit_corner")


def test_resting_levels_are_read_from_print_all():
    state = phgen.rest_state(VDD)
    lines = [f"x0.{net} = {value:e}" for net, value in state.items()]
    lines += ["x0.mid1_1 = 2.0e-08", "n.x0.xmn120.nsg13_lv_nmos#gp = 1.0e-07", "x1.req_b = 1.2", "clk0 = 0"]
    levels = phgen.resting_levels("\n".join(lines), VDD)
    assert levels["mid1_1"] == pytest.approx(2e-8) and levels["req_b"] == VDD
    assert not any("#" in net for net in levels) and len(levels) == len(state) + 1


def test_resting_level_that_is_not_the_expected_one_fails():
    state = dict(phgen.rest_state(VDD), req_b=0.5 * VDD)
    with pytest.raises(phgen.PhaseError, match="req_b rests"):
        phgen.resting_levels("\n".join(f"x0.{net} = {value:e}" for net, value in state.items()), VDD)
    state.pop("req_b")
    with pytest.raises(phgen.PhaseError, match="no level of req_b"):
        phgen.resting_levels("\n".join(f"x0.{net} = {value:e}" for net, value in state.items()), VDD)
    with pytest.raises(phgen.PhaseError, match="unreadable"):
        phgen.resting_levels("x0.req_b = garbled", VDD)


def test_rest_state_sets_every_latching_net():
    state = phgen.rest_state(VDD)
    assert state["req_b"] == VDD and state["go1"] == 0 and state["rep1"] == VDD
    for phase in range(2, phgen.PHASES + 1):
        assert state[f"go{phase}"] == VDD and state[f"rep{phase}"] == 0


def test_only_the_listed_op_warning_is_let_through():
    allowed = phgen.OP_WARNINGS
    assert not spice.failure("Warning: Dynamic gmin stepping failed", allowed)
    assert spice.failure("Warning: Dynamic gmin stepping failed", ())
    assert not spice.failure("Warning: source stepping failed", allowed)
    assert spice.failure("Error: Transient op failed, timestep too small", allowed)
    assert spice.failure("Error: Dynamic gmin stepping failed and more", allowed)
    assert spice.failure("Warning: True gmin stepping failed", ())


def test_netlist_without_a_resting_net_fails(tmp_path):
    path = tmp_path / "cell.spice"
    nets = " ".join(phgen.rest_state(VDD))
    path.write_text(f".subckt pl_phgen4_1 CLK VDD VSS\n* {nets}\n.ends\n")
    phgen.check_nets(path, "pl_phgen4_1", phgen.rest_state(VDD))
    path.write_text(f".subckt pl_phgen4_1 CLK VDD VSS\n* {nets.replace('req_b', 'other')}\n.ends\n")
    with pytest.raises(phgen.PhaseError, match="req_b"):
        phgen.check_nets(path, "pl_phgen4_1", phgen.rest_state(VDD))
    path.write_text(".subckt other CLK VDD VSS\n.ends\n")
    with pytest.raises(phgen.PhaseError):
        phgen.check_nets(path, "pl_phgen4_1", phgen.rest_state(VDD))


def test_cross_runs_nine_points_and_the_grid_twenty_five():
    assert len(phgen.points()) == 9 and len(set(phgen.points())) == 9
    assert len(phgen.points(full=True)) == 25
    assert all(i == phgen.MIDDLE or j == phgen.MIDDLE for i, j in phgen.points())


def test_cross_fills_a_point_off_it_from_its_row_and_column():
    measured = {(i, j): 10.0 * i + j for i, j in phgen.points()}
    table = phgen.fill(measured)
    assert table[0][4] == pytest.approx(4.0) and table[4][0] == pytest.approx(40.0)
    whole = {(i, j): 10.0 * i + j + (0.5 if (i, j) == (4, 4) else 0.0) for i, j in phgen.points(full=True)}
    assert phgen.fill(whole, full=True)[4][4] == pytest.approx(44.5)


def test_deviation_takes_the_largest_difference_in_either_order():
    base = {"timing": [{key: [[0.1, 0.2], [0.3, 0.4]] for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}]}
    other = {"timing": [{key: [[0.1, 0.2], [0.3, 0.4]] for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}]}
    other["timing"][0]["cell_fall"] = [[0.1, 0.203], [0.299, 0.4]]
    assert phgen.deviation(base, other)["cell_fall"] == pytest.approx(3.0)
    assert phgen.deviation(other, base)["cell_fall"] == pytest.approx(3.0)
    assert phgen.deviation(base, other)["cell_rise"] == 0.0


def test_clock_delay_levels_follow_clk():
    assert phgen.clock_delay(VDD, 0) == {"clk_d1": VDD, "clk_d2": 0.0, "clk_d": VDD}
    assert phgen.clock_delay(VDD, 1) == {"clk_d1": 0.0, "clk_d2": VDD, "clk_d": 0.0}


def test_inner_nets_leave_out_the_ports(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt pl_phgen4_1 CLK P1 VDD VSS\n"
                    "X0 go1 CLK mid VSS sg13_lv_nmos w=0.6u l=0.13u\n"
                    "X1 P1 go1 VDD VDD sg13_lv_pmos w=0.98u l=0.13u\n"
                    "C0 go1 VSS 1.2f\nC1 mid 0 0.3f\n.ends\n")
    assert phgen.inner_nets(path, "pl_phgen4_1") == ["go1", "mid"]
    path.write_text(".subckt pl_phgen4_1 CLK P1 VDD VSS\nX0 P1 CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u\n.ends\n")
    with pytest.raises(phgen.PhaseError, match="no inner net"):
        phgen.inner_nets(path, "pl_phgen4_1")
