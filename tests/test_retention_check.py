"""Second method for the decay time: the arithmetic, without ngspice."""
import pytest

from lark_prescaler.benches.spice import BenchError
from lark_prescaler.study import retention_decay_check as rc

C = 4e-15                          # F


# the integral

def test_constant_current_gives_c_v_over_i():
    v = rc.voltage_grid(0.5, 10)
    assert v[0] == 0 and v[-1] == pytest.approx(0.5)
    assert rc.decay_time(v, [2e-10] * len(v), C) == pytest.approx(C * 0.5 / 2e-10)


def test_trapezoids_of_one_over_i():
    # Two intervals: 0.1 V * (C/1 + C/2)/2 + 0.1 V * (C/2 + C/4)/2, currents in A.
    t = rc.decay_time([0.0, 0.1, 0.2], [1.0, 2.0, 4.0], C)
    assert t == pytest.approx(0.1 * C * (0.75 + 0.375))


def test_a_lower_current_gives_a_longer_time():
    v = [0.0, 0.25, 0.5]
    assert rc.decay_time(v, [1e-10] * 3, C) > rc.decay_time(v, [2e-10] * 3, C)


@pytest.mark.parametrize("amps", [[2e-10, 0.0, 2e-10], [2e-10, -1e-12, 2e-10], [-2e-10] * 3])
def test_a_current_that_does_not_charge_the_node_is_an_error(amps):
    with pytest.raises(ValueError, match="not positive"):
        rc.decay_time([0.0, 0.25, 0.5], amps, C)


@pytest.mark.parametrize("volts, amps, c_s", [
    (None, [1e-10, 1e-10], C),
    ([0.0, 0.5], None, C),
    ([], [], C),
    ([0.0], [1e-10], C),
    ([0.0, 0.25, 0.5], [1e-10, 1e-10], C),          # lengths differ
    ([0.0, 0.5, 0.25], [1e-10] * 3, C),             # voltages do not rise
    ([0.0, 0.0, 0.5], [1e-10] * 3, C),
    ([0.0, "0.5"], [1e-10, 1e-10], C),              # garbled
    ([0.0, 0.5], [1e-10, float("nan")], C),
    ([0.0, 0.5], [1e-10, 1e-10], None),
    ([0.0, 0.5], [1e-10, 1e-10], 0.0),
    ([0.0, 0.5], [1e-10, 1e-10], -C),
    ([0.0, 0.5], [1e-10, True], C),
])
def test_missing_or_garbled_input_is_an_error(volts, amps, c_s):
    with pytest.raises(ValueError):
        rc.decay_time(volts, amps, c_s)


@pytest.mark.parametrize("v_trip, n", [(0.0, 10), (-0.5, 10), (float("inf"), 10), (None, 10), (0.5, 0), (0.5, 2.0)])
def test_bad_grid_is_an_error(v_trip, n):
    with pytest.raises(ValueError):
        rc.voltage_grid(v_trip, n)


# the factor-1.5 comparison

@pytest.mark.parametrize("ratio, ok", [
    (1.5 * 0.9999, True), (1.5 * 1.0001, False),          # upper limit
    (1 / 1.5 * 1.0001, True), (1 / 1.5 * 0.9999, False),  # lower limit
    (1.0, True), (2.0, False), (0.5, False),              # a factor of 2 either way
])
def test_limits_of_the_factor(ratio, ok):
    r, got = rc.agreement(ratio * 10e-6, 10e-6)
    assert r == pytest.approx(ratio) and got is ok


def test_unequal_times_in_both_orders():
    assert rc.agreement(12e-6, 10e-6)[1] and rc.agreement(10e-6, 12e-6)[1]
    assert not rc.agreement(20e-6, 10e-6)[1] and not rc.agreement(10e-6, 20e-6)[1]


@pytest.mark.parametrize("t_hand, t_sim", [(-10e-6, 10e-6), (10e-6, -10e-6), (0.0, 10e-6),
                                           (10e-6, 0.0), (None, 10e-6), ("10u", 10e-6),
                                           (10e-6, float("nan"))])
def test_wrong_sign_or_garbled_time_is_an_error(t_hand, t_sim):
    with pytest.raises(ValueError):
        rc.agreement(t_hand, t_sim)


# capacitance: wiring lines and the cross-check

LINES = ["X0 qy s VSS VSS sg13_lv_nmos w=0.5u l=0.13u",
         "Cw4 D s 2.7381e-16", "Cw20 VDD s 0.41395f", "Cw26 qy s 2.9989e-16",
         "Cw0 D P 1.1681e-16", "Cw25 fb S 1e-18"]     # S is s: SPICE is case-blind


def test_wire_caps_on_s_only():
    caps = rc.wire_caps(LINES, "s")
    assert [(n, o) for n, o, _ in caps] == [("Cw4", "D"), ("Cw20", "VDD"), ("Cw26", "qy"), ("Cw25", "fb")]
    assert sum(f for *_, f in caps) == pytest.approx(2.7381e-16 + 0.41395e-15 + 2.9989e-16 + 1e-18)


@pytest.mark.parametrize("lines", [
    ["Cw4 D s 2.7x-16"],            # garbled value
    ["Cw4 D s"],                    # no value
    ["Cw4 D s 1e-16 m=2"],          # a token the sum would not read
    ["Cw4 s s 1e-16"],              # both ends on s
    ["Cw4 D s -1e-16"],
    ["Cw0 D P 1e-16"],              # none on s
    [],
])
def test_garbled_or_missing_wire_caps_are_errors(lines):
    with pytest.raises(ValueError):
        rc.wire_caps(lines, "s")


@pytest.mark.parametrize("whole, ok", [(1.0101e-15, True), (1.0102e-15, False),
                                       (0.9901e-15, True), (0.9900e-15, False)])
def test_cap_cross_check_limits(whole, ok):
    assert rc.cap_matches(1e-15, whole, 0.01)[1] is ok


@pytest.mark.parametrize("parts, whole", [(0.0, 1e-15), (1e-15, -1e-15), (None, 1e-15), (1e-15, "1f")])
def test_cap_cross_check_garbled_is_an_error(parts, whole):
    with pytest.raises(ValueError):
        rc.cap_matches(parts, whole)


def test_probe_subckt_without_capacitors():
    sub = rc.probe_subckt("devs", ("D", "Q"), LINES, True)
    assert sub[0] == ".subckt devs D Q s qy" and sub[-1] == ".ends devs"
    assert not any(l.startswith("C") for l in sub)


# the study's figure

LOG = "ta_flip             =   1.00197e-04\ntb_flip             =   1.12667e-05\n"


def test_t_sim_is_tb_flip_less_the_time_d_turns():
    assert rc.read_t_sim(LOG) == pytest.approx(1.12667e-05 - 1.02e-9)


@pytest.mark.parametrize("text", ["", "ta_flip = 1e-4\n", "tb_flip = failed\n",
                                  "tb_flip = 1e-5\nError: no such vector\n", "tb_flip = 5e-10\n", None])
def test_missing_or_garbled_study_output_is_an_error(text):
    with pytest.raises(ValueError):
        rc.read_t_sim(text)


def test_missing_copy_says_run_the_study(tmp_path, monkeypatch):
    monkeypatch.setattr(rc, "COPY", tmp_path / "copy")
    monkeypatch.setattr(rc, "NETLIST", tmp_path / "copy" / "lark_ppcla.spice")
    monkeypatch.setattr(rc, "STUDY_LOG", tmp_path / "run" / "ngspice.out")
    with pytest.raises(BenchError, match="run the study first"):
        rc.copy_netlist()
