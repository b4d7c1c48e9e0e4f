import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import headroom  # noqa: E402

NAMES = ["xcomp.xtu0.nsg13_lv_pmos", "xcomp.xtu1.nsg13_lv_pmos", "xcore.xn2.nsg13_lv_nmos"]


def log(values):
    return "\n".join("headroom %s %s" % (n, v) for n, v in values.items())


def test_device_list_from_deck():
    deck = "set devs = ( )\nset devs = ( $devs a.b.c d.e.f )\n* x\nset devs = ( $devs g.h.i )\n"
    assert headroom.expected_devices(deck) == ["a.b.c", "d.e.f", "g.h.i"]
    with pytest.raises(headroom.HeadroomError):
        headroom.expected_devices("* no list\n")


def test_known_values():
    text = log({NAMES[0]: "47.03 166.0 119.0", NAMES[1]: "-55.2 49.0 104.2", NAMES[2]: "236.3 377.0 140.7"})
    v = headroom.parse_run("noise line\n" + text, NAMES)
    assert v[NAMES[0]] == (47.03, 166.0, 119.0)
    assert v[NAMES[1]][0] == -55.2


def test_missing_device_fails():
    text = log({NAMES[0]: "47 166 119", NAMES[2]: "236 377 141"})
    with pytest.raises(headroom.HeadroomError, match="not read"):
        headroom.parse_run(text, NAMES)


@pytest.mark.parametrize("bad", ["", "47.0 166.0", "nan 1 2", "x 1 2", "1 2 3 4"])
def test_garbled_value_fails(bad):
    text = log({NAMES[0]: bad, NAMES[1]: "1 2 3", NAMES[2]: "1 2 3"})
    with pytest.raises(headroom.HeadroomError):
        headroom.parse_run(text, NAMES)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_margin_and_where_in_both_orders(order):
    values = {"a": {n: (100.0, 200.0, 100.0) for n in NAMES}, "b": {n: (100.0, 200.0, 100.0) for n in NAMES}}
    values["b"][NAMES[1]] = (-20.0, 80.0, 100.0)
    values["a"][NAMES[2]] = (30.0, 170.0, 140.0)
    runs = {k: values[k] for k in order}
    worst = headroom.least(runs, NAMES)
    assert worst[NAMES[1]] == ((-20.0, 80.0, 100.0), "b")
    assert worst[NAMES[2]] == ((30.0, 170.0, 140.0), "a")
    rows = headroom.grouped(worst, NAMES)
    assert rows[0][0] == "xcomp.xtu0-xtu1" and rows[0][1] == "xcomp.xtu1" and rows[0][2][0][0] == -20.0
    assert rows[1][0] == "xcore.xn2"
