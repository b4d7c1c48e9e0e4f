"""Tests of the headroom script (bench/headroom.py): a known case of each role, both orders of runs and
of devices, and garbled inputs, each of which must fail."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import headroom  # noqa: E402

NAMES = ["xcomp.xtu0.nsg13_lv_pmos", "xcomp.xtu1.nsg13_lv_pmos", "xcore.xn2.nsg13_lv_nmos",
         "xcore.xn4.nsg13_lv_nmos", "xcore.xnb.nsg13_lv_nmos", "xcore.xpl.nsg13_lv_pmos",
         "xcore.xp3.nsg13_lv_pmos", "xcore.xp3c.nsg13_lv_pmos", "xcore.xpch.nsg13_lv_pmos"]
ROLES = {"device": [
    {"name": "xcomp.xtu0", "role": "saturated"},
    {"name": "xcomp.xtu1", "role": "saturated"},
    {"name": "xcore.xn2", "role": "diode"},
    {"name": "xcore.xn4", "role": "diode"},
    {"name": "xcore.xnb", "role": "held", "ref": "xcore.xn4", "path": "bias"},
    {"name": "xcore.xpl", "role": "level"},
    {"name": "xcore.xp3", "role": "diode"},
    {"name": "xcore.xp3c", "role": "held", "ref": "xcore.xp3", "path": "signal", "current": ["xcore.xpch"]},
    {"name": "xcore.xpch", "role": "saturated"},
]}


def log(values):
    return "\n".join("headroom %s %s" % (n, v) for n, v in values.items())


def run(**changes):
    """One run's values: every device saturated by 100 mV, 100 nA; changes by short name."""
    v = {headroom.short(n): (100.0, 200.0, 100.0, 100.0) for n in NAMES}
    v.update(changes)
    return v


def verdict(verdicts, name):
    return [v for v in verdicts if v[0] == name][0]


def test_device_list_from_deck():
    deck = "set devs = ( )\nset devs = ( $devs a.b.c d.e.f )\n* x\nset devs = ( $devs g.h.i )\n"
    assert headroom.expected_devices(deck) == ["a.b.c", "d.e.f", "g.h.i"]
    with pytest.raises(headroom.HeadroomError):
        headroom.expected_devices("* no list\n")


def test_known_values_read():
    text = log({NAMES[0]: "47.03 166.0 119.0 150", NAMES[1]: "-55.2 49.0 104.2 150"})
    text += "\n" + log({n: "1 2 3 4" for n in NAMES[2:]})
    v = headroom.parse_run("noise line\n" + text, NAMES)
    assert v["xcomp.xtu0"] == (47.03, 166.0, 119.0, 150.0)
    assert v["xcomp.xtu1"][0] == -55.2


def test_each_role_known_case():
    roles = headroom.load_roles(ROLES, NAMES)
    runs = {"a": run(**{"xcomp.xtu1": (49.0, 149.0, 100.0, 100.0),      # saturated, 1 mV short
                        "xcore.xn2": (-80.0, 60.0, 140.0, 100.0),       # a diode far below VDsat
                        "xcore.xpl": (-30.0, 70.0, 100.0, 100.0),       # the level's branch
                        "xcore.xnb": (-30.0, 90.0, 120.0, 101.9),       # held: +1.9 % against 2 %
                        "xcore.xpch": (60.0, 170.0, 110.0, 100.6)})}    # via XP3c: +0.6 % against 0.5 %
    out = headroom.judge(runs, roles)
    assert verdict(out, "xcomp.xtu0")[6] and verdict(out, "xcomp.xtu0")[2] == 100.0
    assert not verdict(out, "xcomp.xtu1")[6] and verdict(out, "xcomp.xtu1")[2] == 49.0
    assert verdict(out, "xcore.xn2")[6] and verdict(out, "xcore.xn2")[2] is None
    assert verdict(out, "xcore.xpl")[6] and verdict(out, "xcore.xpl")[2] is None
    assert verdict(out, "xcore.xnb")[6] and verdict(out, "xcore.xnb")[2] == pytest.approx(1.9)
    xp3c = verdict(out, "xcore.xp3c")
    assert not xp3c[6] and xp3c[2] == pytest.approx(0.6) and xp3c[3] == 0.5
    assert "xcore.xpch against xcore.xp3" in xp3c[5]


def test_held_error_below_the_diode_counts_too():
    roles = headroom.load_roles(ROLES, NAMES)
    out = headroom.judge({"a": run(**{"xcore.xnb": (0.0, 90.0, 90.0, 97.5)})}, roles)
    assert not verdict(out, "xcore.xnb")[6] and verdict(out, "xcore.xnb")[2] == pytest.approx(-2.5)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_run_in_both_orders(order):
    roles = headroom.load_roles(ROLES, NAMES)
    values = {"a": run(**{"xcore.xnb": (0.0, 90.0, 90.0, 101.0)}),
              "b": run(**{"xcomp.xtu1": (-20.0, 80.0, 100.0, 100.0), "xcore.xnb": (0.0, 90.0, 90.0, 98.5)})}
    out = headroom.judge({k: values[k] for k in order}, roles)
    assert verdict(out, "xcomp.xtu1")[2:5] == (-20.0, 50.0, "b")
    assert verdict(out, "xcore.xnb")[2] == pytest.approx(-1.5) and verdict(out, "xcore.xnb")[4] == "b"
    rows = headroom.grouped(out)
    assert rows[0][0] == "xcomp.xtu0-xtu1" and rows[0][2][0] == "xcomp.xtu1"


def test_device_order_in_roles_does_not_matter():
    swapped = {"device": list(reversed(ROLES["device"]))}
    runs = {"a": run(**{"xcomp.xtu1": (10.0, 110.0, 100.0, 100.0)})}
    a = sorted(headroom.judge(runs, headroom.load_roles(ROLES, NAMES)))
    b = sorted(headroom.judge(runs, headroom.load_roles(swapped, NAMES)))
    assert a == b


def test_missing_device_fails():
    text = log({n: "47 166 119 150" for n in NAMES[1:]})
    with pytest.raises(headroom.HeadroomError, match="not read"):
        headroom.parse_run(text, NAMES)


@pytest.mark.parametrize("bad", ["", "47.0 166.0 1", "nan 1 2 3", "x 1 2 3", "1 2 3 4 5", "1 2 3 inf"])
def test_garbled_value_fails(bad):
    text = log({NAMES[0]: bad}) + "\n" + log({n: "1 2 3 4" for n in NAMES[1:]})
    with pytest.raises(headroom.HeadroomError):
        headroom.parse_run(text, NAMES)


@pytest.mark.parametrize("change", [
    lambda d: d.pop(),                                                  # a device without a role
    lambda d: d.append({"name": "xcore.xq9", "role": "diode"}),          # a role for no listed device
    lambda d: d.append(dict(d[0])),                                     # two roles
    lambda d: d[0].update(role="cascode"),                              # no such role
    lambda d: d[4].update(path="supply"),                               # held: no such path
    lambda d: d[4].pop("ref"),                                          # held: no diode
    lambda d: d[7].update(current=["xcore.xq9"]),                       # held: a current not read
    lambda d: d[0].update(ref="xcore.xn4"),                             # a key its role does not take
])
def test_garbled_roles_fail(change):
    roles = {"device": [dict(e) for e in ROLES["device"]]}
    change(roles["device"])
    with pytest.raises(headroom.HeadroomError):
        headroom.load_roles(roles, NAMES)


@pytest.mark.parametrize("text, fails", [
    ("trip_v = 0.54\nvdda_v = 1.08\nthreshold_mv = 0.30\nthreshold_tran_mv = 0.33\n", False),
    ("trip_v = 1.06\nvdda_v = 1.08\nthreshold_mv = -521\nthreshold_tran_mv = 0.3\n", True),   # a second solution
    ("trip_v = 0.54\nvdda_v = 1.08\nthreshold_mv = 0.30\nthreshold_tran_mv = 0.45\n", True),  # the check disagrees
    ("trip_v = 0.54\nvdda_v = 1.08\nthreshold_mv = 0.30\n", True),                            # no check
    ("trip_v = 0.54\nvdda_v = 1.08\nthreshold_mv = 0.30\nthreshold_tran_mv = \n", True),      # an empty check
])
def test_threshold_operating_point(text, fails):
    if fails:
        with pytest.raises(headroom.HeadroomError):
            headroom.check_threshold(text)
    else:
        assert headroom.check_threshold(text) == (0.30, 0.33)


def test_config_keeps_the_roles_out():
    cases = {"device": ROLES["device"], "corner": [{"name": "c", "temp": 27, "params": {"vddd": 1.2}}],
             "bench": [{"name": "headroom", "deck": "bench/headroom.sp"}]}
    text = headroom.signoff_config(cases)
    assert "device" not in text and 'params = {vddd = 1.2}' in text and '[[bench]]' in text
