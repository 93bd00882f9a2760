"""The 8-section symmetric pi ladder that stands in for each line in the circuits."""

import numpy as np

from .wave import require, C0

SECTIONS = 8


def ladder_values(z0, length, eps_eff, q=15.0, f_q=60e9):
    """Per-section L, C and R, as circuits/vband_line.sp computes them."""
    require(z0=z0, length=length, eps_eff=eps_eff)
    l_total = z0 * length * np.sqrt(eps_eff) / C0
    c_total = length * np.sqrt(eps_eff) / (C0 * z0)
    l_section = l_total / SECTIONS
    r_section = 0.0 if q is None else 2 * np.pi * f_q * l_section / q
    return l_section, c_total / SECTIONS, r_section


def ladder_input_admittance(f, z0, length, eps_eff, q=15.0, f_q=60e9):
    """Admittance at the hot end with the cold end shorted."""
    l_section, c_section, r_section = ladder_values(z0, length, eps_eff, q, f_q)
    w = 2 * np.pi * np.asarray(f, dtype=float)
    z_series = r_section + 1j * w * l_section
    y_half = 1j * w * c_section / 2

    # walk from the shorted end, where the last half shunt is shorted out
    z = np.zeros(w.shape, dtype=complex)
    for k in range(SECTIONS):
        z = z + z_series
        y = 1.0 / z + (y_half if k == SECTIONS - 1 else 2 * y_half)
        z = 1.0 / y
    return y


def line_totals(z0, length, eps_eff, q=15.0, f_q=60e9):
    """Total L, C and series R of a line, R fixed by Q at f_q as in the ladder."""
    require(z0=z0, length=length, eps_eff=eps_eff)
    tau = length * np.sqrt(eps_eff) / C0
    inductance, capacitance = z0 * tau, tau / z0
    resistance = 0.0 if q is None else 2 * np.pi * f_q * inductance / q
    return inductance, capacitance, resistance


def line_constants(f, z0, length, eps_eff, q=15.0, f_q=60e9):
    """Characteristic impedance and gamma l of the continuous lossy line.

    The loss is series R alone, so Zc is complex: Zc = sqrt((R + jwL) / jwC).
    """
    inductance, capacitance, resistance = line_totals(z0, length, eps_eff, q, f_q)
    jw = 2j * np.pi * np.asarray(f, dtype=float)
    series = resistance + jw * inductance
    shunt = jw * capacitance
    return np.sqrt(series / shunt), np.sqrt(series * shunt)


def line_input_admittance(f, z0, length, eps_eff, q=15.0, f_q=60e9):
    """Continuous shorted line, Y = 1 / (Zc tanh(gamma l))."""
    zc, gamma_l = line_constants(f, z0, length, eps_eff, q, f_q)
    return 1.0 / (zc * np.tanh(gamma_l))


def line_two_port(f, z0, length, eps_eff, q=15.0, f_q=60e9):
    """Y-parameters of the continuous line between its hot and cold ends."""
    zc, gamma_l = line_constants(f, z0, length, eps_eff, q, f_q)
    y = np.empty((len(zc), 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = 1.0 / (zc * np.tanh(gamma_l))
    y[:, 0, 1] = y[:, 1, 0] = -1.0 / (zc * np.sinh(gamma_l))
    return y


def ladder_two_port(f, z0, length, eps_eff, q=15.0, f_q=60e9):
    """Y-parameters of the ladder between its hot and cold ends."""
    l_section, c_section, r_section = ladder_values(z0, length, eps_eff, q, f_q)
    w = 2 * np.pi * np.asarray(f, dtype=float)
    one = np.ones(w.shape, dtype=complex)
    zero = np.zeros(w.shape, dtype=complex)

    def shunt(c):
        return np.array([[one, zero], [1j * w * c, one]])

    series = np.array([[one, r_section + 1j * w * l_section], [zero, one]])
    abcd = shunt(c_section / 2)
    for k in range(SECTIONS):
        abcd = np.einsum("ijf,jkf->ikf", abcd, series)
        abcd = np.einsum("ijf,jkf->ikf", abcd, shunt(c_section / 2 if k == SECTIONS - 1 else c_section))
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    y = np.empty((len(w), 2, 2), dtype=complex)
    y[:, 0, 0] = d / b
    y[:, 0, 1] = -(a * d - b * c) / b
    y[:, 1, 0] = -1 / b
    y[:, 1, 1] = a / b
    return y


def resonance_with(admittance, capacitance, f_low=1e9, f_high=400e9, points=8000):
    """Lowest frequency where Im(Y_line + j w C) = 0."""
    from scipy.optimize import brentq
    grid = np.linspace(f_low, f_high, points)
    values = np.imag(admittance(grid)) + 2 * np.pi * grid * capacitance
    idx = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
    if len(idx) == 0:
        raise ValueError("no resonance in range")
    k = idx[0]
    return brentq(lambda x: np.imag(admittance(np.array([x])))[0] + 2 * np.pi * x * capacitance,
                  grid[k], grid[k + 1], xtol=1e3)
