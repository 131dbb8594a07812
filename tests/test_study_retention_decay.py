"""Retention decay study: the sooner crossing, the ten-times limit and the hold, without ngspice."""
import pytest

from lark_prescaler.benches.spice import BenchError
from lark_prescaler.study import retention_decay as rd

TURN = rd.D_TURNS_NS * 1e-9


@pytest.mark.parametrize("ta, tb", [(100.197e-6, 11.2667e-6), (11.2667e-6, 100.197e-6)])
def test_decay_is_the_sooner_crossing_in_both_orders(ta, tb):
    assert rd.decay_ns(ta, tb) == pytest.approx(11266.7 - rd.D_TURNS_NS)


@pytest.mark.parametrize("ta, tb", [(TURN, 11e-6), (11e-6, TURN * 0.999), (None, 11e-6), (11e-6, float("nan")),
                                    ("1e-5", 11e-6), (True, 11e-6)])
def test_crossing_not_after_d_turns_or_garbled_is_an_error(ta, tb):
    with pytest.raises(BenchError):
        rd.decay_ns(ta, tb)


@pytest.mark.parametrize("ratio, ok", [(10.001, True), (9.999, False), (10.0, True)])
def test_ten_times_just_past_the_limit(ratio, ok):
    assert rd.holds(ratio * 1000.0, 1000.0)[1] is ok


def test_hold_and_decay_in_both_orders():
    assert rd.holds(150000.0, 11000.0)[1] and not rd.holds(11000.0, 150000.0)[1]


@pytest.mark.parametrize("hold, decay", [(0.0, 1.0), (1.0, -1.0), (None, 1.0), (1.0, float("inf"))])
def test_garbled_hold_or_decay_is_an_error(hold, decay):
    with pytest.raises(BenchError):
        rd.holds(hold, decay)


def test_hold_is_the_stop_less_the_time_d_turns():
    assert rd.hold_ns("* deck\n.tran 10p 151.1u 0 2n\n.end\n") == pytest.approx(151100.0 - rd.D_TURNS_NS)


def test_hold_of_the_retention_deck():
    assert rd.hold_ns((rd.ROOT / rd.RETENTION).read_text()) > 10 * 1000.0


@pytest.mark.parametrize("text", ["", "* deck\n.end\n", ".tran 10p 151.1n 0 2n\n", ".tran 10p x1u 0 2n\n",
                                  ".tran 10p 151.1u\n.tran 10p 1u\n", ".tran 10p 0.0005u 0 2n\n"])
def test_missing_or_garbled_hold_is_an_error(text):
    with pytest.raises(BenchError):
        rd.hold_ns(text)


def test_the_decay_deck_leaves_the_pick_to_the_study():
    text = (rd.ROOT / rd.DECK).read_text().lower()
    assert "min(" not in text and "ta_flip" in text and "tb_flip" in text


REPORT = """| figure | value | unit |
|---|---|---|
| output that holds 1 crosses vdd/2 | 100197.0 | ns |
| output that holds 0 crosses vdd/2 | 11266.7 | ns |
"""


def test_committed_stored_zero_crossing():
    assert rd.committed_tb_flip(REPORT) == pytest.approx(11266.7e-9)


@pytest.mark.parametrize("text", ["", REPORT.replace("11266.7", "n/a"), REPORT.replace("holds 0", "holds 1")])
def test_committed_crossing_missing_or_garbled_is_an_error(text):
    with pytest.raises(BenchError):
        rd.committed_tb_flip(text)
