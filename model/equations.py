import numpy as np
from scipy.integrate import simpson
from scipy.interpolate import PchipInterpolator

K_BOLTZMANN = 1.380649e-23   # J/K; temperatures are in C, times in s, then V, A, F


def ramp_time(v_top, levels, c_node, i_net):
    """t_ramp = integral from 0 to Vref of C(V) / I(V) dV.

    The ramp node's capacitance C(V) (Cref, its wires and the comparator's input) and the net
    current I(V) into it (the charging copy less the switches' leakage) at the ramp's level. With
    both flat this is Cref * Vref / I_ramp.
    """
    levels = np.asarray(levels, float)
    if v_top <= 0 or v_top > levels[-1]:
        raise ValueError(f"Vref {v_top} V outside the levels run (0 to {levels[-1]} V)")
    v = np.linspace(0.0, v_top, 201)
    c = PchipInterpolator(levels, np.asarray(c_node, float))(v)
    i = PchipInterpolator(levels, np.asarray(i_net, float))(v)
    if np.any(i <= 0):
        raise ValueError("the net ramp current is not positive over the ramp")
    return float(simpson(c / i, x=v))


def conversion_time(t_on, t_ramp, t_d):
    """dt = t_on + t_ramp + t_d: the ramp's start after the pulse rises, the ramp from 0 V to Vref
    where the ramp meets it, and the comparator's and pulse flip-flop's delay to the pulse's fall."""
    return t_on + t_ramp + t_d


def band_rms(freq, density, f_lo, f_hi):
    """rms of a noise density (units per sqrt(Hz)) integrated from f_lo to f_hi."""
    freq = np.asarray(freq, float)
    density = np.asarray(density, float)
    if f_hi <= f_lo:
        raise ValueError("empty noise band")
    f = np.geomspace(f_lo, f_hi, 400)
    s = np.exp(np.interp(np.log(f), np.log(freq), np.log(density ** 2)))
    return float(np.sqrt(simpson(s, x=f)))


def sigma_time(v_comp, v_ref, i_rel, c_node, i_ramp, t_ramp):
    """sigma_dt^2 = (v_comp^2 + v_ref^2) * (C / I)^2 + (t_ramp * sigma_I / I)^2.

    v_comp: the comparator's input-referred noise over its bandwidth; v_ref: Vref's noise over the
    same band; i_rel = sigma_I / I, the charging current's noise up to 1 / (2 t_ramp), over which the
    ramp averages it. Voltage noise at the crossing turns into time through the slope I / C.
    """
    return float(np.sqrt((v_comp ** 2 + v_ref ** 2) * (c_node / i_ramp) ** 2
                         + (t_ramp * i_rel) ** 2))


def thermal_ratio(density, resistance, temp_c):
    """A resistor's measured noise density squared against 4kTR (1 for pure thermal noise)."""
    return density ** 2 / (4 * K_BOLTZMANN * (temp_c + 273.15) * resistance)


def fit(temps, values, degree=None):
    """Polynomial in T through block-run points: cubic from 5 points, exact through 3."""
    temps = np.asarray(temps, float)
    values = np.asarray(values, float)
    if len(temps) != len(values) or len(temps) < 2:
        raise ValueError("a fit needs at least two points, one value a temperature")
    if degree is None:
        degree = min(3, len(temps) - 1)
    return np.polynomial.Polynomial.fit(temps, values, degree)


def endpoint_error(temps, dt):
    """Temperature read through the line of the part's own 0 and 100 C points, less the true one.

    T_read = T0 + (T1 - T0) * (dt - dt(T0)) / (dt(T1) - dt(T0)); the first and last temperatures
    given are the line's points.
    """
    temps = np.asarray(temps, float)
    dt = np.asarray(dt, float)
    t_read = temps[0] + (temps[-1] - temps[0]) * (dt - dt[0]) / (dt[-1] - dt[0])
    return t_read - temps


def one_point_error(temps, dt, slope, t_cal):
    """One-point calibration: the part's dt at t_cal and a fixed slope (s/C, the typical corner's
    line): T_read = t_cal + (dt - dt(t_cal)) / slope."""
    temps = np.asarray(temps, float)
    dt = np.asarray(dt, float)
    dt_cal = float(np.interp(t_cal, temps, dt))
    return t_cal + (dt - dt_cal) / slope - temps


def two_point_error(temps, dt, t_lo, t_hi):
    """Two-point calibration: the line through the part's own dt at t_lo and t_hi."""
    temps = np.asarray(temps, float)
    dt = np.asarray(dt, float)
    d_lo = float(np.interp(t_lo, temps, dt))
    d_hi = float(np.interp(t_hi, temps, dt))
    return t_lo + (t_hi - t_lo) * (dt - d_lo) / (d_hi - d_lo) - temps


def line(temps, dt):
    """Least-squares line dt = a + b T (returns a, b): the typical corner's reading line."""
    b, a = np.polyfit(np.asarray(temps, float), np.asarray(dt, float), 1)
    return float(a), float(b)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def relative_error_pct(model, reference):
    """Largest |model - reference| / reference over the pairs, in %."""
    pairs = list(zip(model, reference))
    if not pairs:
        raise ValueError("no pairs")
    return max(abs(m - r) / abs(r) * 100 for m, r in pairs)
