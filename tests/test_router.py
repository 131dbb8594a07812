"""The grid router's notch fills between two shapes of one net."""
from lark_prescaler.geom import Rect
from lark_prescaler.router import SPACE, Router, Shape


def _fills(a: Rect, b: Rect, nets=("VDD", "VDD")):
    router = Router([0.0], [0.0], [Shape("Metal1", a, nets[0]), Shape("Metal1", b, nets[1])])
    return router.notch_fills()


def test_shapes_that_touch_need_no_fill():
    assert _fills(Rect(0, 0, 0.26, 3.78), Rect(0, 3.78, 0.26, 5.0)) == []


def test_a_gap_just_under_the_spacing_is_filled():
    gap = SPACE["Metal1"] - 0.01
    fills = _fills(Rect(0, 0, 0.26, 1.0), Rect(0, 1.0 + gap, 0.26, 2.0))
    assert fills == [("Metal1", Rect(0, 1.0, 0.26, 1.0 + gap), "VDD")]


def test_a_gap_at_the_spacing_or_another_net_is_left():
    assert _fills(Rect(0, 0, 0.26, 1.0), Rect(0, 1.0 + SPACE["Metal1"] + 0.001, 0.26, 2.0)) == []
    assert _fills(Rect(0, 0, 0.26, 1.0), Rect(0, 1.1, 0.26, 2.0), ("VDD", "VSS")) == []
