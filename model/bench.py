import concurrent.futures as cf
import os
import pathlib
import sys

import numpy as np

from . import blocks
from . import equations as eq
from . import spice

CORE_TEMPS = (0, 25, 50, 75, 100)   # Vref, I(V), C(V), current and Vref noise
COMP_TEMPS = (0, 50, 100)           # comparator delay, start delay, noise
CONV_TEMPS = tuple(range(0, 101, 10))   # the whole IP on transistors, as the linearity row's bench
AGREE_TEMPS = (0, 50, 100)          # the model row's temperatures
LEVELS = tuple(round(0.01 * k, 2) for k in range(61))   # ramp levels, 0 to 0.6 V
# The lower edge of the noise band. Noise slower than a conversion's repeat is drift between
# readings, not spread within one; the spread is stated from 1 Hz (all of it counted) and from
# 1 kHz, the order of the frame rate at which the host reads.
F_LO = {"1hz": 1.0, "1khz": 1e3}
# ngspice runs at a time, one thread each: as many as this process may use. With 3, a planted
# fault's run (two corners at a time, then the third alone) left five of eight cores idle for
# about 120 s; the runs and their figures are the same at any count.
WORKERS = int(os.environ.get("MODEL_WORKERS", str(len(os.sched_getaffinity(0)))))
# The transient's step of the conversion and the noise runs, in ngspice's units; the delay run takes
# half of it. A bench parameter (signoff sim ... --at t_step=5n) halves it to check that no crossing
# time moves with the step.
T_STEP = os.environ.get("SIGNOFF_T_STEP", "10n")


def _env(name):
    value = os.environ.get(name)
    if not value:
        raise spice.RunError(f"{name} is not set: run this bench through signoff")
    return value


def core_run(folder, header, netlist, temp):
    spice.run(folder, "core.sp", header, netlist, temp=temp)
    v_iv, i_iv, _, vref_iv = blocks.table(folder / "iv.txt", columns=4)
    t, v_cv, _, i_cv = blocks.table(folder / "cv.txt", columns=4)
    f_i, n_i = blocks.table(folder / "inoise.txt")
    f_v, n_v = blocks.table(folder / "vnoise.txt")
    if np.interp(0.0, v_iv, i_iv) < 10e-9:
        raise blocks.BlockRunError(f"{folder}/iv.txt: the ramp current at 0 V is below 10 nA: the "
                                   "generator did not start")
    vref = float(np.interp(0.3, v_iv, vref_iv))   # with the ramp at 0.3 V
    return {
        "vref": vref,
        "c": below_crossing(node_capacitance(t, v_cv, i_cv, v_iv, i_iv), vref),
        "i": np.interp(LEVELS, v_iv, i_iv),
        "i_noise": (f_i, n_i / 1e6),        # A/sqrt(Hz): nout carries 1 V per uA
        "v_noise": (f_v, n_v),
    }


def below_crossing(c, vref):
    """C(V) as the ramp meets it: levels above Vref keep the value of the last level at or below it.

    The driven ramp passes Vref too, and the comparator's input charge as it switches (from about
    15 mV above Vref at the driven 0.1 V/us) is not the node's capacitance below the crossing, where
    t_ramp integrates. Taken in, it raised C about 2% at the next level, and the interpolation
    carried part of it below Vref: 17 ns of ramp at slow, 0 C.
    """
    c = np.array(c, float)
    below = [k for k, level in enumerate(LEVELS) if level <= vref]
    if not below:
        raise blocks.BlockRunError(f"Vref {vref} V below the first level")
    c[below[-1] + 1:] = c[below[-1]]
    return c


def node_capacitance(t, v, i_in, v_dc, i_dc):
    """C(V) = (i_in + I(V)) / (dV/dt) on the driven ramp, averaged over 10 mV about each level:
    the source's current charges the node together with the core's own net current I(V)."""
    dvdt = np.gradient(v, t)
    moving = dvdt > 0.5 * dvdt.max()
    c = (i_in + np.interp(v, v_dc, i_dc)) / np.where(moving, dvdt, np.inf)
    out = []
    for level in LEVELS:
        lo, hi = max(level - 0.005, 0.002), min(level + 0.005, LEVELS[-1] - 0.002)
        sel = moving & (v >= lo) & (v <= hi)
        if sel.sum() < 3:
            raise blocks.BlockRunError(f"cv.txt: too few points of the driven ramp near {level} V")
        out.append(float(c[sel].mean()))
    return np.array(out)


def half_step(step):
    """Half of a step given in ngspice's units (10n -> 5n)."""
    units = {"n": 1e-9, "p": 1e-12, "u": 1e-6}
    value = float(step[:-1]) * units[step[-1]] if step[-1] in units else float(step)
    return f"{value / 2:.6g}"


def noise_run(folder, header, netlist, temp, t_step):
    log = spice.run(folder, "comp_noise.sp", header, netlist, temp=temp, t_step=t_step)
    f = blocks.figures(log, ["vth_v", "c_in_f", "a0", "f3db_hz", "vn_out_v"],
                       f"{folder}/comp_noise.log")
    if f["a0"] < 5:
        raise blocks.BlockRunError(f"{folder}/comp_noise.log: the first stage's gain is {f['a0']:.3g} at "
                                   "the noise point, not on its linear branch (about 20)")
    freq, density = blocks.table(folder / "onoise.txt")
    # the first stage's output noise from each lower edge to the sweep's top, over its gain
    v_comp = {k: eq.band_rms(freq, density, f_lo, freq[-1]) / f["a0"] for k, f_lo in F_LO.items()}
    total = eq.band_rms(freq, density, freq[0], freq[-1])
    if abs(total / f["vn_out_v"] - 1) > 0.05:
        raise blocks.BlockRunError(f"{folder}/onoise.txt: integrates to {total:.4g} V against "
                                   f"ngspice's {f['vn_out_v']:.4g} V")
    return {"c_in": f["c_in_f"], "f_bw": f["f3db_hz"], "v_comp": v_comp, "vth": f["vth_v"]}


def delay_run(folder, header, netlist, temp, i_ramp, c_bench, t_ramp, t_step):
    log = spice.run(folder, "comp_delay.sp", header, netlist, temp=temp, t_step=half_step(t_step),
                    i_ramp=f"{i_ramp:.6e}",
                    c_bench=f"{c_bench:.6e}", t_end=f"{12.1e-6 + 1.3 * t_ramp + 1e-6:.4e}")
    f = blocks.figures(log, ["t_d_s", "t_on_s", "vref_x_v"], f"{folder}/comp_delay.log")
    return {"t_d": f["t_d_s"], "t_on": f["t_on_s"], "vref_x": f["vref_x_v"]}


def conv_run(folder, header, netlist, temp, t_step):
    log = spice.run(folder, "conv.sp", header, netlist, temp=temp, root=spice.ROOT, t_end="28e-6",
                    t_step=t_step)
    return blocks.figures(log, ["pulse_s"], f"{folder}/conv.log")["pulse_s"]


def res_run(folder, header, netlist, temp):
    log = spice.run(folder, "res_noise.sp", header, netlist, temp=temp)
    return blocks.figures(log, ["rppd_core_ratio", "rppd_comp_ratio", "rhigh_comp_ratio"],
                          f"{folder}/res_noise.log")


def block_runs(work, header, netlist, corner_temp, transistors=True, t_step=T_STEP):
    """Every block run at this corner, WORKERS at a time; then the delay runs, which take the
    measured current and capacitance at their temperature."""
    with cf.ThreadPoolExecutor(WORKERS) as pool:
        core = {t: pool.submit(core_run, work / f"core_{t}", header, netlist, t) for t in CORE_TEMPS}
        noise = {t: pool.submit(noise_run, work / f"noise_{t}", header, netlist, t, t_step)
                 for t in COMP_TEMPS}
        res = pool.submit(res_run, work / "res", header, netlist, corner_temp)
        conv = {}
        if transistors:
            conv = {t: pool.submit(conv_run, work / f"conv_{t}", header, netlist, t, t_step)
                    for t in CONV_TEMPS}
        core = {t: f.result() for t, f in core.items()}
        noise = {t: f.result() for t, f in noise.items()}
        delay = {}
        for t in COMP_TEMPS:
            k = core[t]
            c_at = float(np.interp(k["vref"], LEVELS, k["c"]))
            i_at = float(np.interp(k["vref"], LEVELS, k["i"]))
            delay[t] = pool.submit(delay_run, work / f"delay_{t}", header, netlist, t, i_at,
                                   c_at - noise[t]["c_in"], c_at * k["vref"] / i_at, t_step)
        delay = {t: f.result() for t, f in delay.items()}
        conv = {t: f.result() for t, f in conv.items()}
        res = res.result()
    return core, noise, delay, conv, res


class Model:
    """dt(T) and sigma_dt(T) at every degree from the block runs' fits."""

    def __init__(self, core, noise, delay):
        tc = sorted(core)
        td = sorted(delay)
        self.vref = eq.fit(tc, [core[t]["vref"] for t in tc])
        self.c = [eq.fit(tc, [core[t]["c"][k] for t in tc]) for k in range(len(LEVELS))]
        self.i = [eq.fit(tc, [core[t]["i"][k] for t in tc]) for k in range(len(LEVELS))]
        self.kick = eq.fit(td, [delay[t]["vref_x"] - core[t]["vref"] for t in td])
        self.t_d = eq.fit(td, [delay[t]["t_d"] for t in td])
        self.t_on = eq.fit(td, [delay[t]["t_on"] for t in td])
        self.v_comp = {k: eq.fit(td, [noise[t]["v_comp"][k] for t in td]) for k in F_LO}
        self.f_bw = eq.fit(td, [noise[t]["f_bw"] for t in td])
        self._core = core

    def vref_at_crossing(self, temp):
        """Vref where the ramp meets it: Vref plus the comparator's kickback onto it."""
        return self.vref(temp) + self.kick(temp)

    def ramp(self, temp):
        c = [p(temp) for p in self.c]
        i = [p(temp) for p in self.i]
        return eq.ramp_time(self.vref_at_crossing(temp), LEVELS, c, i), c, i

    def dt(self, temp):
        t_ramp, _, _ = self.ramp(temp)
        return eq.conversion_time(self.t_on(temp), t_ramp, self.t_d(temp))

    def sigma(self, temp, band):
        """sigma_dt with the noise counted from the band's lower edge F_LO[band] up."""
        f_lo = F_LO[band]
        t_ramp, c, i = self.ramp(temp)
        v = self.vref_at_crossing(temp)
        c_at = float(np.interp(v, LEVELS, c))
        i_at = float(np.interp(v, LEVELS, i))
        # the nearest core run's noise spectra
        near = min(self._core, key=lambda t: abs(t - temp))
        f_bw = self.f_bw(temp)
        v_ref = eq.band_rms(*self._core[near]["v_noise"], f_lo, f_bw)
        i_rel = eq.band_rms(*self._core[near]["i_noise"], f_lo, 1 / (2 * t_ramp)) / i_at
        return eq.sigma_time(self.v_comp[band](temp), v_ref, i_rel, c_at, i_at, t_ramp)


def records(model, temps=range(0, 101)):
    """dt, sigma_dt in each noise band and the endpoint-line error at every degree."""
    temps = np.array(list(temps), float)
    dt = np.array([model.dt(t) for t in temps])
    sigma = {band: np.array([model.sigma(t, band) for t in temps]) for band in F_LO}
    err = eq.endpoint_error(temps, dt)
    return temps, dt, sigma, err


def linearity(temps, dt):
    """Largest error against the endpoint line through the first and last points (C)."""
    return float(np.abs(eq.endpoint_error(temps, dt)).max())


def main():
    header = pathlib.Path(_env("SIGNOFF_HEADER"))
    netlist = pathlib.Path(_env("SIGNOFF_NETLIST"))
    work = pathlib.Path(_env("SIGNOFF_DIR"))
    corner_temp = float(_env("SIGNOFF_TEMP"))
    core, noise, delay, conv, res = block_runs(work, header, netlist, corner_temp)
    model = Model(core, noise, delay)
    temps, dt, sigma, err = records(model)
    slope = (dt[-1] - dt[0]) / (temps[-1] - temps[0])
    with open(work / "model_records.csv", "w") as f:
        f.write("temp_c,dt_us,sigma_ns,endpoint_error_c,sigma_1khz_ns\n")
        for row in zip(temps, dt * 1e6, sigma["1hz"] * 1e9, err, sigma["1khz"] * 1e9):
            f.write("%g,%.6f,%.4f,%.4f,%.4f\n" % row)

    # linearity at 10 C steps, model and transistors alike, and the model at every degree
    steps = np.array(CONV_TEMPS, float)
    lin_transistors = linearity(steps, [conv[t] for t in CONV_TEMPS])
    lin_model_steps = linearity(steps, [model.dt(t) for t in CONV_TEMPS])
    lin_model = float(np.abs(err).max())

    print("note: the noise is an estimate from .noise (ngspice has no periodic noise analysis and "
          "its devices are silent in transient); sigma_dt is given with the noise counted from 1 Hz "
          "and from 1 kHz up")
    print(f"note: conversion and noise runs at a {T_STEP} step, delay runs at {half_step(T_STEP)} s")
    for t in CONV_TEMPS:
        print(f"dt_model_us_{t} = {model.dt(t) * 1e6:.5f}")
        print(f"dt_transistors_us_{t} = {conv[t] * 1e6:.5f}")
    for t in COMP_TEMPS:
        print(f"t_d_ns_{t} = {delay[t]['t_d'] * 1e9:.3f}")
        for band in F_LO:
            print(f"vn_comp_uv_{band}_{t} = {noise[t]['v_comp'][band] * 1e6:.2f}")
    for band in F_LO:
        print(f"sigma_dt_ns_{band} = {sigma[band].max() * 1e9:.3f}")
        print(f"sigma_c_{band} = {abs(sigma[band].max() / slope):.4f}")
    print(f"sens_ns_per_c = {abs(slope) * 1e9:.3f}")
    print(f"resolution_c = {abs(10e-9 / slope):.4f}")
    for k in ("rppd_core_ratio", "rppd_comp_ratio", "rhigh_comp_ratio"):
        print(f"{k} = {res[k]:.4f}")
    print(f"linearity_c = {lin_model:.4f}")
    print(f"linearity_10c_c = {lin_model_steps:.4f}")
    print(f"linearity_transistors_c = {lin_transistors:.4f}")
    print(f"lin_gap_c = {abs(lin_model - lin_transistors):.4f}")
    print(f"lin_gap_10c_c = {abs(lin_model_steps - lin_transistors):.4f}")
    print(f"error_pct = {eq.relative_error_pct([model.dt(t) for t in AGREE_TEMPS], [conv[t] for t in AGREE_TEMPS]):.4f}")
    print(f"error_pct_10c = {eq.relative_error_pct([model.dt(t) for t in CONV_TEMPS], [conv[t] for t in CONV_TEMPS]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.RunError, blocks.BlockRunError, ValueError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
