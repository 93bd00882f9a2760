import numpy as np
import pytest

from vband_model import bench, ladder, spice, top
from vband_model.chain import K_BOLTZMANN, T_REF, Chain, twiss

F = np.linspace(40e9, 90e9, 201)
DESIGN = {"z0": 80.0, "eps_eff": 4.1, "q": 15.0,
          "base_length": [100e-6] * 3, "collector_length": [120e-6] * 3}


# LINES

def test_continuous_line_loss_sets_q():
    # series R alone: the real part of Zc carries half of the loss, so a real Z0 reads Q = 30
    length = 100e-6
    z = 1 / ladder.line_input_admittance(np.array([60e9]), 80, length, 4.1, q=15)[0]
    assert z.imag / z.real == pytest.approx(15, rel=0.05)


@pytest.mark.parametrize("two_port, shorted", [(ladder.line_two_port, ladder.line_input_admittance),
                                                (ladder.ladder_two_port, ladder.ladder_input_admittance)])
def test_two_port_with_cold_end_shorted(two_port, shorted):
    y = two_port(F, 80, 120e-6, 4.1)
    assert y[:, 0, 0] == pytest.approx(shorted(F, 80, 120e-6, 4.1), rel=1e-9)
    assert y[:, 0, 1] == pytest.approx(y[:, 1, 0], rel=1e-9)


def test_ladder_two_port_against_line():
    ladder_y = ladder.ladder_two_port(F, 80, 120e-6, 4.1)
    line_y = ladder.line_two_port(F, 80, 120e-6, 4.1)
    assert np.max(np.abs(ladder_y - line_y) / np.abs(line_y)) < 0.01


# CHAIN

def synthetic_parts(cold_admittance):
    """Cells of a coupler, a base with input conductance and a gm into the collector."""
    n = len(F)
    w = 2 * np.pi * F
    cells = []
    for gm in (0.10, 0.08, 0.06):
        y = np.zeros((n, 5, 5), dtype=complex)
        coupler = 1j * w * 80e-15
        y[:, 0, 0] += coupler
        y[:, 0, 1] -= coupler
        y[:, 1, 0] -= coupler
        y[:, 1, 1] += coupler + 5e-3 + 1j * w * 90e-15
        y[:, 3, 1] += gm
        y[:, 3, 3] += 1 / 60 + 1j * w * 40e-15
        y[:, 2, 2] += cold_admittance
        y[:, 4, 4] += cold_admittance
        cells.append(y)
    coupler = np.zeros((n, 2, 2), dtype=complex)
    coupler[:, 0, 0] = coupler[:, 1, 1] = 1j * w * 100e-15
    coupler[:, 0, 1] = coupler[:, 1, 0] = -1j * w * 100e-15
    return {"f": F, "cells": cells, "coupler": coupler, "input_coupler": coupler.copy(),
            "trim": 1j * w * 60e-15, "detector": np.full(n, 1e-4, dtype=complex)}


def test_cold_network_that_shorts_matches_shorted_lines():
    parts = synthetic_parts(1e6)
    network = Chain(parts, DESIGN, cold_ends="network").network().s[:, 1, 0]
    shorted = Chain(parts, DESIGN, cold_ends="short").network().s[:, 1, 0]
    assert np.max(np.abs(network - shorted) / np.abs(shorted)) < 1e-4


def test_cold_network_moves_the_chain():
    # 1.3 ohm of capacitive cold end, as the bypass capacitors give
    w = 2 * np.pi * F
    cold = 1 / (1.3 * 62.5e9 / F / 1j + 0.3)
    parts = synthetic_parts(cold)
    network = np.abs(Chain(parts, DESIGN, cold_ends="network").network().s[:, 1, 0])
    shorted = np.abs(Chain(parts, DESIGN, cold_ends="short").network().s[:, 1, 0])
    assert w.shape == network.shape
    assert np.max(np.abs(20 * np.log10(network / shorted))) > 0.1


def test_unknown_cold_ends():
    with pytest.raises(ValueError, match="cold_ends"):
        Chain(synthetic_parts(1e6), DESIGN, cold_ends="open")


# NOISE

def passive_parts(kelvin):
    """Cells with a resistor from base to collector in place of gm, every part at kelvin."""
    parts = synthetic_parts(1 / (1.3 * 62.5e9 / F / 1j + 0.3))
    for y in parts["cells"]:
        y[:, 3, 1] = 0
        y[:, 1, 1] += 1 / 200
        y[:, 3, 3] += 1 / 200
        y[:, 1, 3] -= 1 / 200
        y[:, 3, 1] -= 1 / 200
    parts["noise"] = {
        "cells": [twiss(y, kelvin) for y in parts["cells"]],
        "coupler": twiss(parts["coupler"], kelvin),
        "input_coupler": twiss(parts["input_coupler"], kelvin),
        "trim": 4 * K_BOLTZMANN * kelvin * parts["trim"].real,
        "detector": 4 * K_BOLTZMANN * kelvin * parts["detector"].real,
    }
    parts["kelvin"] = kelvin
    return parts


@pytest.mark.parametrize("cold_ends", ["network", "short"])
def test_passive_chain_at_290_k_has_its_loss_as_noise_figure(cold_ends):
    # a passive two-port at T0 fed from a matched source has F = 1 / Ga, Ga = |S21|^2 / (1 - |S22|^2)
    chain = Chain(passive_parts(T_REF), DESIGN, cold_ends=cold_ends)
    s = chain.network().s
    available_gain = np.abs(s[:, 1, 0]) ** 2 / (1 - np.abs(s[:, 1, 1]) ** 2)
    assert chain.noise_figure_db() == pytest.approx(-10 * np.log10(available_gain), abs=1e-6)


def test_colder_parts_add_less_noise():
    hot = Chain(passive_parts(400.0), DESIGN).noise_figure_db()
    cold = Chain(passive_parts(250.0), DESIGN).noise_figure_db()
    assert np.all(cold < hot)


def test_noise_without_correlation():
    with pytest.raises(ValueError, match="noise correlation"):
        Chain(synthetic_parts(1e6), DESIGN).noise_figure_db()


# MODEL BENCH FIGURES

def test_peak_known_answer():
    f = np.linspace(1e9, 110e9, 437)
    curve = -((f - 63.75e9) / 1e9) ** 2
    curve[f < 30e9] = 100  # outside the window, never the peak
    assert bench.peak(f, curve) == pytest.approx(63.75e9)


def test_compare_both_orders():
    f = np.linspace(1e9, 110e9, 437)
    low = -((f - 61.0e9) / 1e9) ** 2
    high = -((f - 64.0e9) / 1e9) ** 2
    one = bench.compare(f, low, f, high)
    other = bench.compare(f, high, f, low)
    assert (one["peak_chain_ghz"], one["peak_model_ghz"]) == pytest.approx((61.0, 64.0))
    assert (other["peak_chain_ghz"], other["peak_model_ghz"]) == pytest.approx((64.0, 61.0))


def test_compare_refuses_other_grids():
    f = np.linspace(1e9, 110e9, 437)
    with pytest.raises(RuntimeError, match="frequency grids"):
        bench.compare(f, f * 0, f[:-1], f[:-1] * 0)


def test_bench_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        spice.from_signoff()


def test_missing_wire_load(tmp_path):
    text = top.TOP.read_text().replace("cwc2 c2 gnd 2f", "")
    path = tmp_path / "vband_top.sp"
    path.write_text(text)
    with pytest.raises(ValueError, match="cwc2"):
        top.wire_loads(path)
