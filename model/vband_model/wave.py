"""Wave analysis of a shunt-line matched gain cell (Eqs. 1 to 15 of "Wave Analysis for
Inductively Matched Millimeter Wave Amplifier Design", section 2)."""

import numpy as np
from scipy.optimize import brentq

C0 = 2.99792458e8


def require(**values):
    missing = [name for name, value in values.items() if value is None]
    if missing:
        raise ValueError("missing parameter: " + ", ".join(missing))
    for name, value in values.items():
        if not np.all(np.isfinite(value)):
            raise ValueError(f"parameter {name} is not a finite number: {value!r}")


# LINES


def _line_series_shunt(f, inductance, z0, q, f_q):
    """Series impedance and shunt admittance of the whole line, R from Q at f_q."""
    jw = 2j * np.pi * np.asarray(f, dtype=float)
    resistance = 0.0 if q is None else 2 * np.pi * f_q * inductance / q
    return resistance + jw * inductance, jw * inductance / z0**2


def line_gamma_l(f, inductance, z0, q=None, f_q=60e9):
    """gamma l = sqrt((R + jwL) jwC), with the series R fixed by Q at f_q."""
    require(inductance=inductance, z0=z0)
    series, shunt = _line_series_shunt(f, inductance, z0, q, f_q)
    return np.sqrt(series * shunt)


def line_impedance(f, inductance, z0, q=None, f_q=60e9):
    """Characteristic impedance, complex once the line has loss."""
    require(inductance=inductance, z0=z0)
    series, shunt = _line_series_shunt(f, inductance, z0, q, f_q)
    return np.sqrt(series / shunt)


def line_length(inductance, z0, eps_eff):
    """Physical length that gives the inductance for Z0 and eps_eff."""
    require(inductance=inductance, z0=z0, eps_eff=eps_eff)
    return inductance * C0 / (z0 * np.sqrt(eps_eff))


def coth(x):
    return 1.0 / np.tanh(x)


# GAIN FUNCTIONS

def h1(f, rs, z_g, gamma_l_g, c_gs, r_gs):
    """Input (base) gain function, Eq. (5)."""
    require(rs=rs, z_g=z_g, c_gs=c_gs, r_gs=r_gs)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return 1.0 / ((1 + rs / z_g * coth(gamma_l_g)) * (1 + s * c_gs * r_gs) + s * c_gs * rs)


def h2(f, r_l, z_d, gamma_l_d, c_ds, r_ds):
    """Output (collector) gain function, Eq. (7)."""
    require(r_l=r_l, z_d=z_d, c_ds=c_ds, r_ds=r_ds)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return 1.0 / (r_l / z_d * coth(gamma_l_d) + s * c_ds * r_l + (r_ds + r_l) / r_ds)


def g1(f, rs, l_g, c_gs, r_gs):
    """Lumped input gain function, Eq. (9)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return s * l_g / (c_gs * l_g * (r_gs + rs) * s**2 + (l_g + r_gs * c_gs * rs) * s + rs)


def g2(f, r_l, l_d, c_ds, r_ds):
    """Lumped output gain function, Eq. (9)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return s * r_ds * l_d / (l_d * r_l * r_ds * c_ds * s**2 + l_d * (r_l + r_ds) * s + r_l * r_ds)


# CENTRE FREQUENCIES

def _zero_of_imag(func, f_low, f_high, points=4000):
    """Lowest frequency where Im(1/H) crosses zero, bracketed on a grid then refined."""
    grid = np.linspace(f_low, f_high, points)
    values = np.imag(1.0 / func(grid))
    sign_change = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
    if len(sign_change) == 0:
        raise ValueError(f"no centre frequency between {f_low/1e9:.1f} and {f_high/1e9:.1f} GHz")
    k = sign_change[0]
    return brentq(lambda x: np.imag(1.0 / func(np.array([x])))[0], grid[k], grid[k + 1], xtol=1e3)


def f01_full(rs, z_g, l_g, c_gs, r_gs, q=None, f_low=1e9, f_high=400e9):
    """Im[H1] = 0 from Eq. (5) with the line's coth."""
    require(rs=rs, z_g=z_g, l_g=l_g, c_gs=c_gs, r_gs=r_gs)
    return _zero_of_imag(lambda f: h1(f, rs, line_impedance(f, l_g, z_g, q), line_gamma_l(f, l_g, z_g, q), c_gs, r_gs),
                         f_low, f_high)


def f02_full(r_l, z_d, l_d, c_ds, r_ds, q=None, f_low=1e9, f_high=400e9):
    """Im[H2] = 0 from Eq. (7) with the line's coth."""
    require(r_l=r_l, z_d=z_d, l_d=l_d, c_ds=c_ds, r_ds=r_ds)
    return _zero_of_imag(lambda f: h2(f, r_l, line_impedance(f, l_d, z_d, q), line_gamma_l(f, l_d, z_d, q), c_ds, r_ds),
                         f_low, f_high)


def f01_first(rs, l_g, c_gs, r_gs):
    """Eq. (10), lumped inductor."""
    require(rs=rs, l_g=l_g, c_gs=c_gs, r_gs=r_gs)
    return np.sqrt(rs / (c_gs * l_g * (rs + r_gs))) / (2 * np.pi)


def f02_first(l_d, c_ds):
    """Eq. (10), lumped inductor."""
    require(l_d=l_d, c_ds=c_ds)
    return 1.0 / (2 * np.pi * np.sqrt(c_ds * l_d))


def f_lumped_lc(inductance, capacitance):
    """Plain LC resonance."""
    require(inductance=inductance, capacitance=capacitance)
    return 1.0 / (2 * np.pi * np.sqrt(inductance * capacitance))


def f01_second(rs, z_g, l_g, c_gs, r_gs):
    """Eq. (14), two terms of coth."""
    require(rs=rs, z_g=z_g, l_g=l_g, c_gs=c_gs, r_gs=r_gs)
    return z_g / (2 * np.pi) * np.sqrt(3 * rs / (l_g * (l_g * rs + 3 * z_g**2 * c_gs * (rs + r_gs))))


def f02_second(z_d, l_d, c_ds):
    """Eq. (15), two terms of coth."""
    require(z_d=z_d, l_d=l_d, c_ds=c_ds)
    return z_d / (2 * np.pi) * np.sqrt(3 / (l_d * (l_d + 3 * z_d**2 * c_ds)))


# SIZING (EQS. 14 AND 15 SOLVED FOR THE LINE)

def base_line_for(f01, rs, z_g, c_gs, r_gs):
    """Line inductance L_g that puts Eq. (14) at f01."""
    require(f01=f01, rs=rs, z_g=z_g, c_gs=c_gs, r_gs=r_gs)
    a = (2 * np.pi * f01 / z_g) ** 2
    b = 3 * a * z_g**2 * c_gs * (rs + r_gs)
    return (-b + np.sqrt(b**2 + 12 * a * rs**2)) / (2 * a * rs)


def collector_line_for(f02, z_d, c_ds):
    """Line inductance L_d that puts Eq. (15) at f02."""
    require(f02=f02, z_d=z_d, c_ds=c_ds)
    a = (2 * np.pi * f02 / z_d) ** 2
    b = 3 * a * z_d**2 * c_ds
    return (-b + np.sqrt(b**2 + 12 * a)) / (2 * a)


def lumped_base_line_for(f01, rs, c_gs, r_gs):
    """Eq. (10) solved for L_g."""
    return rs / (c_gs * (rs + r_gs) * (2 * np.pi * f01) ** 2)


def lumped_collector_line_for(f02, c_ds):
    """Eq. (10) solved for L_d."""
    return 1.0 / (c_ds * (2 * np.pi * f02) ** 2)
