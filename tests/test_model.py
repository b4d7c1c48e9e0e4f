"""Tests of the model's equations, its fits and its reading of block-run files."""

import numpy as np
import pytest

from model import bench, blocks
from model import equations as eq

C_REF = 4.5e-12
I_REF = 160e-9
T_ON = 5e-9
T_D = 100e-9
Q = 2e-6            # V/C^2: the bow of the synthetic Vref


def vref(t):
    return 0.40 - 1.0e-3 * t + Q * (t - 50) ** 2


def exact_dt(t):
    return T_ON + C_REF * vref(t) / I_REF + T_D


def synthetic_runs(slope_sign=1):
    levels = np.array(bench.LEVELS)
    core = {}
    for t in bench.CORE_TEMPS:
        v = 0.40 + slope_sign * (-1.0e-3 * t) + Q * (t - 50) ** 2
        core[t] = {"vref": v, "c": np.full(len(levels), C_REF), "i": np.full(len(levels), I_REF),
                   "i_noise": (np.array([1, 1e8]), np.array([1e-13, 1e-13])),
                   "v_noise": (np.array([1, 1e8]), np.array([1e-7, 1e-7]))}
    noise = {t: {"c_in": 40e-15, "f_bw": 5e6, "v_comp": 150e-6, "vth": 0.0}
             for t in bench.COMP_TEMPS}
    delay = {t: {"t_d": T_D, "t_on": T_ON, "vref_x": core[t]["vref"]} for t in bench.COMP_TEMPS}
    return core, noise, delay


def test_dt_against_known_values():
    model = bench.Model(*synthetic_runs())
    for t in (0, 13, 50, 77, 100):
        assert model.dt(t) == pytest.approx(exact_dt(t), rel=1e-4)


def test_dt_catches_a_factor_of_two_and_a_swapped_edge():
    model = bench.Model(*synthetic_runs())
    t = 40
    assert abs(model.dt(t) - 2 * exact_dt(t)) > 0.4 * exact_dt(t)
    # measured from the wrong edge (the delay taken off instead of added)
    assert abs(model.dt(t) - (exact_dt(t) - 2 * T_D)) > 1.5 * T_D


def test_slope_sign_follows_vref():
    model = bench.Model(*synthetic_runs())
    assert model.dt(100) < model.dt(0)
    swapped = bench.Model(*synthetic_runs(slope_sign=-1))
    assert swapped.dt(100) > swapped.dt(0)


def test_linearity_error_of_a_known_bow():
    model = bench.Model(*synthetic_runs())
    temps, dt, _, err = bench.records(model)
    # dt = A + B T + K (T - 50)^2 read through its endpoint line: error K((T-50)^2 - 2500)/B
    b = -1.0e-3 * C_REF / I_REF
    k = Q * C_REF / I_REF
    expected = k * ((temps - 50) ** 2 - 2500) / b
    assert np.abs(err).max() == pytest.approx(np.abs(expected).max(), rel=1e-3)
    assert err[50] == pytest.approx(expected[50], rel=1e-3)
    assert err[0] == pytest.approx(0, abs=1e-9) and err[100] == pytest.approx(0, abs=1e-9)


def test_ramp_time_integrates_c_over_i():
    levels = [0.0, 0.2, 0.4, 0.6]
    # I falls linearly with V: integral of C/(I0 - g V) dV = (C/g) ln(I0 / (I0 - g Vt))
    i0, g, vt = 160e-9, 20e-9, 0.5
    i = [i0 - g * v for v in levels]
    got = eq.ramp_time(vt, levels, [C_REF] * 4, i)
    assert got == pytest.approx(C_REF / g * np.log(i0 / (i0 - g * vt)), rel=1e-3)
    with pytest.raises(ValueError):
        eq.ramp_time(0.7, levels, [C_REF] * 4, i)


def test_calibrations():
    temps = np.arange(0, 101)
    dt = 10e-6 - 50e-9 * temps + 1e-11 * (temps - 50) ** 2
    two = eq.two_point_error(temps, dt, 0, 100)
    assert two[0] == pytest.approx(0, abs=1e-9) and two[100] == pytest.approx(0, abs=1e-9)
    one = eq.one_point_error(temps, dt, -50e-9, 50)
    assert one[50] == pytest.approx(0, abs=1e-9)
    # a wrong slope in the one-point calibration shows at the ends
    wrong = eq.one_point_error(temps, dt, -45e-9, 50)
    assert abs(wrong[0]) > 4


@pytest.mark.parametrize("values, expected", [([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0),
                                              ([1.0, 4.0], 4.0), ([4.0, 1.0], 4.0),
                                              ([-1.0, 0.5, -0.9], -1.0)])
def test_worst_of_in_either_order(values, expected):
    assert eq.worst(values) == expected


def test_relative_error_takes_the_largest():
    assert eq.relative_error_pct([1.02, 2.0], [1.0, 2.0]) == pytest.approx(2.0)
    assert eq.relative_error_pct([2.0, 1.02], [2.0, 1.0]) == pytest.approx(2.0)


def test_missing_block_file_fails(tmp_path):
    with pytest.raises(blocks.BlockRunError, match="missing"):
        blocks.table(tmp_path / "iv.txt")


@pytest.mark.parametrize("text", ["0 1e-7\n0.1 abc\n", "0 1e-7 3\n0.1 1e-7 3\n", "0 1e-7\n",
                                  "0 nan\n0.1 1e-7\n", ""])
def test_garbled_block_file_fails(tmp_path, text):
    path = tmp_path / "iv.txt"
    path.write_text(text)
    with pytest.raises(blocks.BlockRunError):
        blocks.table(path)


def test_missing_or_garbled_figure_fails():
    with pytest.raises(blocks.BlockRunError, match="no line for vref_v"):
        blocks.figures("c_f 0 = 4e-12\n", ["vref_v"], "core.log")
    with pytest.raises(blocks.BlockRunError, match="not a number"):
        blocks.figures("vref_v = 0.3x\n", ["vref_v"], "core.log")
    with pytest.raises(blocks.BlockRunError, match="not finite"):
        blocks.figures("vref_v = nan\n", ["vref_v"], "core.log")
    assert blocks.figures("vref_v = 0.356\n", ["vref_v"], "core.log") == {"vref_v": 0.356}


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(Exception, match="SIGNOFF_HEADER"):
        bench.main()
