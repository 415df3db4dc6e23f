import numpy as np
import pytest

from pam4.detector import fit_eta, square_law, thermal_voltage, window_means

AMPLITUDES = np.array([10, 24.5, 33.2, 40]) * 1e-3


def test_thermal_voltage():
    assert thermal_voltage(27) * 1e3 == pytest.approx(25.865, abs=1e-3)
    assert thermal_voltage(-20) < thermal_voltage(85)


def test_square_law_known_value():
    # 2 Ic0 I0(1) with I0(1) = 1.2660659
    current = square_law([thermal_voltage(27)], 0.5e-3, 1.0, 27)
    assert current[0] * 1e3 == pytest.approx(1.2660659, abs=1e-6)


@pytest.mark.parametrize("eta, temperature", [(0.75, 27), (0.62, 85), (0.9, -20)])
def test_eta_recovered(eta, temperature):
    currents = square_law(AMPLITUDES, 468e-6, eta, temperature)
    assert fit_eta(AMPLITUDES, currents, 468e-6, temperature) == pytest.approx(eta, abs=1e-9)


def test_eta_follows_ic0_and_temperature():
    # The law is nearly square at these levels, so twice the Ic0 needs about 1/sqrt(2) of the eta.
    currents = square_law(AMPLITUDES, 468e-6, 0.75, 27)
    assert fit_eta(AMPLITUDES, currents, 2 * 468e-6, 27) == pytest.approx(0.75 / np.sqrt(2), rel=0.05)
    assert fit_eta(AMPLITUDES, currents, 468e-6, 85) > 0.8


@pytest.mark.parametrize("amplitudes, currents", [
    (AMPLITUDES[::-1], square_law(AMPLITUDES, 468e-6, 0.75, 27)),
    (AMPLITUDES, square_law(AMPLITUDES, 468e-6, 0.75, 27)[::-1]),
    (AMPLITUDES[:3], square_law(AMPLITUDES, 468e-6, 0.75, 27)),
    (AMPLITUDES, square_law(AMPLITUDES, 468e-6, 3.0, 27)),
])
def test_eta_refuses_bad_input(amplitudes, currents):
    with pytest.raises(ValueError):
        fit_eta(amplitudes, currents, 468e-6, 27)


def test_window_means():
    time = np.linspace(0, 4e-9, 401)
    value = np.where(time < 2e-9, 1e-3, 3e-3) + 1e-4 * np.sin(2 * np.pi * 254e9 * time)
    means = window_means(time, value, [(0.5e-9, 1.5e-9), (2.5e-9, 4e-9)])
    assert means * 1e3 == pytest.approx([1, 3], abs=2e-3)
    with pytest.raises(ValueError):
        window_means(time, value, [(3e-9, 5e-9)])
