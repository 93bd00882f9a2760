import numpy as np
import pytest

from vband_model import ladder, wave

# the specification's line: lossless, shorted, 86 ohm, 125 pH
Z0 = 86.0
L_LINE = 125e-12
EPS = 4.1


@pytest.mark.parametrize("c_node, full, lumped", [(10e-15, 112.3, 142.4), (5e-15, 134.0, 201.3)])
def test_full_wave_and_lumped(c_node, full, lumped):
    assert wave.f02_full(50, Z0, L_LINE, c_node, 1e12) / 1e9 == pytest.approx(full, abs=0.5)
    assert wave.f_lumped_lc(L_LINE, c_node) / 1e9 == pytest.approx(lumped, abs=0.5)


def test_second_order_10ff():
    full = wave.f02_full(50, Z0, L_LINE, 10e-15, 1e12)
    assert abs(wave.f02_second(Z0, L_LINE, 10e-15) - full) < 3e9


@pytest.mark.xfail(strict=True, reason="two terms of the cot series are 13 % long at beta l = 1.22 rad, "
                                       "so Eq. (15) lands 4.1 GHz above full wave")
def test_second_order_5ff():
    full = wave.f02_full(50, Z0, L_LINE, 5e-15, 1e12)
    assert abs(wave.f02_second(Z0, L_LINE, 5e-15) - full) < 3e9


def test_sizing_inverts_eq14_and_eq15():
    l_d = wave.collector_line_for(62.5e9, 80, 120e-15)
    assert wave.f02_second(80, l_d, 120e-15) == pytest.approx(62.5e9, rel=1e-9)
    l_g = wave.base_line_for(60e9, 50, 80, 90e-15, 8)
    assert wave.f01_second(50, 80, l_g, 90e-15, 8) == pytest.approx(60e9, rel=1e-9)


def test_wave_line_shorter_than_lumped():
    # the line's own capacitance (Z0 tau / 3) needs a shorter line than Eq. (10)
    assert wave.collector_line_for(62.5e9, 80, 20e-15) < wave.lumped_collector_line_for(62.5e9, 20e-15)


@pytest.mark.parametrize("c_node", [10e-15, 5e-15])
def test_ladder_against_line(c_node):
    length = wave.line_length(L_LINE, Z0, EPS)
    f_ladder = ladder.resonance_with(lambda f: ladder.ladder_input_admittance(f, Z0, length, EPS, q=None), c_node)
    f_line = ladder.resonance_with(lambda f: ladder.line_input_admittance(f, Z0, length, EPS, q=None), c_node)
    assert abs(f_ladder - f_line) < 0.2e9


def test_ladder_loss_sets_q():
    length = wave.line_length(100e-12, 80, EPS)
    y = ladder.ladder_input_admittance(np.array([60e9]), 80, length, EPS, q=15)
    z = 1 / y[0]
    assert z.imag / z.real == pytest.approx(15, rel=0.1)


def test_missing_parameter():
    with pytest.raises(ValueError, match="missing parameter: c_ds"):
        wave.f02_second(80, 100e-12, None)
    with pytest.raises(ValueError, match="missing parameter: rs"):
        wave.base_line_for(62.5e9, None, 80, 90e-15, 8)


def test_garbled_parameter():
    with pytest.raises(ValueError, match="not a finite number"):
        wave.collector_line_for(62.5e9, 80, float("nan"))


def test_sparameter_file_known_answer():
    from vband_model import extract, spice
    # a series 50 ohm resistor: S11 = S22 = 1/3, S21 = S12 = 2/3
    third, two = 1 / 3, 2 / 3
    rows = [f"{f:.1f} {third} 0 {f:.1f} {two} 0 {f:.1f} {two} 0 {f:.1f} {third} 0" for f in (1e9, 2e9)]
    f, s = spice.read_sparams("\n".join(rows), 2)
    assert f.tolist() == [1e9, 2e9]
    y = extract.y_from_s(s)
    assert y[1] == pytest.approx(np.array([[0.02, -0.02], [-0.02, 0.02]]))


def test_sparameter_file_garbled():
    from vband_model import spice
    with pytest.raises(RuntimeError, match="columns"):
        spice.read_sparams("1e9 0 0 1e9 1", 2)
    with pytest.raises(ValueError):
        spice.read_sparams("1e9 0 0 x 1 0 1e9 1 0 1e9 0 0", 2)


def test_kron_known_answer():
    from vband_model.chain import kron
    # two 1 S conductances in series through a middle node give 0.5 S
    y = np.array([[[1, 0, -1], [0, 1, -1], [-1, -1, 2]]], dtype=complex)
    reduced = kron(y, [0, 1], [2])
    assert reduced[0] == pytest.approx(np.array([[0.5, -0.5], [-0.5, 0.5]]))
