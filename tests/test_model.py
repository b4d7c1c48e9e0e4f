import numpy as np
import pytest

from model import bench, blocks, records, spice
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
    noise = {t: {"c_in": 40e-15, "f_bw": 5e6, "v_comp": {"1hz": 150e-6, "1khz": 140e-6}, "vth": 0.0}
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


def test_sigma_band_edges():
    """sigma_dt counted from 1 kHz is below the one from 1 Hz when the current has 1/f noise, and
    matches the hand sum of the three terms."""
    core, noise, delay = synthetic_runs()
    f = np.geomspace(1, 1e8, 81)
    flicker = 1e-12 / np.sqrt(f)           # A/sqrt(Hz): 1/f in power
    for t in core:
        core[t]["i_noise"] = (f, flicker)
    model = bench.Model(core, noise, delay)
    t = 50
    lo, hi = model.sigma(t, "1hz"), model.sigma(t, "1khz")
    assert hi < lo
    t_ramp = C_REF * vref(t) / I_REF
    for band, f_lo in bench.F_LO.items():
        # 1/f power from f_lo to f_hi: k^2 ln(f_hi / f_lo)
        i_rel = 1e-12 * np.sqrt(np.log(1 / (2 * t_ramp) / f_lo)) / I_REF
        v_ref = 1e-7 * np.sqrt(5e6 - f_lo)
        v_c = noise[0]["v_comp"][band]
        expected = np.sqrt((v_c ** 2 + v_ref ** 2) * (C_REF / I_REF) ** 2 + (t_ramp * i_rel) ** 2)
        assert model.sigma(t, band) == pytest.approx(expected, rel=2e-3)


def test_linearity_at_steps_against_every_degree():
    model = bench.Model(*synthetic_runs())
    temps, dt, _, err = bench.records(model)
    steps = np.array(bench.CONV_TEMPS, float)
    at_steps = bench.linearity(steps, [model.dt(t) for t in steps])
    # the bow peaks at 50 C, a 10 C point: the two agree, and every degree never reads less
    assert at_steps == pytest.approx(np.abs(err).max(), rel=1e-6)
    assert bench.linearity(temps, dt) >= at_steps
    # a bow whose peak falls between the 10 C points reads less on the grid than at every degree
    t = np.arange(0, 101, dtype=float)
    bowed = 1e-5 - 5e-8 * t + 1e-13 * t ** 2 * (100 - t)   # off its chord most at 66.7 C
    assert bench.linearity(t[::10], bowed[::10]) < bench.linearity(t, bowed)


def test_conversion_deck_needs_its_step(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit = tmp_path / "ihp-sg13g2"
    (kit / "libs.tech" / "ngspice" / "osdi").mkdir(parents=True)
    (kit / "libs.ref" / "sg13g2_stdcell" / "spice").mkdir(parents=True)
    (kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").write_text("")
    with pytest.raises(spice.RunError, match="t_step"):
        spice.write_deck(tmp_path / "run", "conv.sp", "h.sp", "n.sp", temp=0, root="r", t_end="36e-6")
    deck = spice.write_deck(tmp_path / "run", "conv.sp", "h.sp", "n.sp", temp=0, root="r",
                            t_end="36e-6", t_step="5n")
    assert "tran 5n 36e-6" in deck.read_text()


def write_run(folder, ok, temps=range(0, 101), slope=-50e-9):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 -m model.bench\n")
    if not ok:
        (folder / "command.log").write_text("model bench failed: comp_noise.sp: no crossing\n")
        return
    with (folder / "model_records.csv").open("w") as f:
        f.write("temp_c,dt_us,sigma_ns,endpoint_error_c,sigma_1khz_ns\n")
        for t in temps:
            f.write(f"{t},{(10e-6 + slope * t) * 1e6:.6f},12.0,0.0,8.0\n")
    figs = "\n".join(f"dt_transistors_us_{t} = {(10e-6 + slope * t) * 1e6:.5f}" for t in range(0, 101, 10))
    (folder / "command.log").write_text(figs + "\nerror_pct = 0.05\nlin_gap_c = 0.01\n")


def test_records_list_a_failed_nominal_run_and_take_no_seed_in_its_place(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "ROOT", tmp_path)
    monkeypatch.setattr(records, "OUT", tmp_path / "build" / "records" / "model")
    base = records.out_folder("slow", "schematic", "nominal") / "spec" / "model"
    write_run(base / "slow", ok=False)
    seeds = records.out_folder("slow", "schematic", "mismatch") / "spec" / "model"
    write_run(seeds / "slow_sample_1", ok=True)
    write_run(seeds / "slow_sample_2", ok=False)
    done, failed, n = records.collect("slow", "schematic", 0)
    assert done == [] and n == 1
    assert len(failed) == 1 and "nominal" in failed[0] and "no crossing" in failed[0]
    done, failed, n = records.collect("slow", "schematic", 3)
    assert [r["name"] for r in done] == ["slow_sample_1"] and n == 3
    assert any("slow_sample_2" in x for x in failed)
    assert any("1 of 3 runs left no folder" in x for x in failed)
    # the command names its folder relative to the project
    cmd = records.command("slow", "schematic", 0)
    assert cmd[cmd.index("--out") + 1] == "build/records/model/slow_schematic_nominal"
