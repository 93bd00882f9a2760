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


def line_input_admittance(f, z0, length, eps_eff, q=15.0, f_q=60e9):
    """Continuous shorted line, Y = 1 / (Z0 tanh(gamma l)) with alpha l fixed by Q at f_q."""
    require(z0=z0, length=length, eps_eff=eps_eff)
    tau = length * np.sqrt(eps_eff) / C0
    w = 2 * np.pi * np.asarray(f, dtype=float)
    alpha_l = 0.0 if q is None else 2 * np.pi * f_q * tau / (2 * q)
    return 1.0 / (z0 * np.tanh(alpha_l + 1j * w * tau))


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
