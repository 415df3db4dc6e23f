import numpy as np
import pytest

from pam4.detector import degenerated_law, fit_degenerated, square_law, thermal_voltage, window_means

AMPLITUDES = np.array([10, 24.5, 33.2, 40]) * 1e-3


def test_thermal_voltage():
    assert thermal_voltage(27) * 1e3 == pytest.approx(25.865, abs=1e-3)
    assert thermal_voltage(-20) < thermal_voltage(85)


def test_square_law_known_value():
    # 2 Ic0 I0(1) with I0(1) = 1.2660659
    current = square_law([thermal_voltage(27)], 0.5e-3, 1.0, 27)
    assert current[0] * 1e3 == pytest.approx(1.2660659, abs=1e-6)


def test_window_means():
    time = np.linspace(0, 4e-9, 401)
    value = np.where(time < 2e-9, 1e-3, 3e-3) + 1e-4 * np.sin(2 * np.pi * 254e9 * time)
    means = window_means(time, value, [(0.5e-9, 1.5e-9), (2.5e-9, 4e-9)])
    assert means * 1e3 == pytest.approx([1, 3], abs=2e-3)
    with pytest.raises(ValueError):
        window_means(time, value, [(3e-9, 5e-9)])


def test_degenerated_law_without_resistance_is_the_square_law():
    assert degenerated_law(AMPLITUDES, 468e-6, 0.8, 0.0, 27) == pytest.approx(square_law(AMPLITUDES, 468e-6, 0.8, 27),
                                                                               rel=1e-12)


def test_degenerated_law_solves_its_equation():
    ic0, eta, resistance, temperature = 468e-6, 0.92, 7.6, 27
    current = degenerated_law(AMPLITUDES, ic0, eta, resistance, temperature)
    vt = thermal_voltage(temperature)
    bessel = np.i0(eta * AMPLITUDES / vt)
    assert current == pytest.approx(2 * ic0 * bessel * np.exp(-(current - 2 * ic0) * resistance / vt), rel=1e-12)
    assert np.all(current < square_law(AMPLITUDES, ic0, eta, temperature))


def test_flat_steps_need_a_resistance():
    # The tt detector deck of the fifth revision: flat steps, which one eta cannot give.
    currents = np.array([959.4, 1074.2, 1189.6, 1304.2]) * 1e-6
    amplitudes = np.array([9.881, 24.166, 32.684, 39.295]) * 1e-3
    eta, resistance = fit_degenerated(amplitudes, currents, 468.28e-6, 27)
    fitted = np.diff(degenerated_law(amplitudes, 468.28e-6, eta, resistance, 27))
    assert resistance > 1
    assert fitted == pytest.approx(np.diff(currents), rel=0.01)


@pytest.mark.parametrize("eta, resistance, temperature", [(0.93, 8.5, 27), (0.88, 9.8, 85), (0.95, 6.1, -20),
                                                         (0.8, 0.0, 27)])
def test_eta_and_resistance_recovered(eta, resistance, temperature):
    currents = degenerated_law(AMPLITUDES, 468e-6, eta, resistance, temperature)
    found = fit_degenerated(AMPLITUDES, currents, 468e-6, temperature)
    assert found == pytest.approx((eta, resistance), abs=1e-4)


@pytest.mark.parametrize("amplitudes, currents", [
    (AMPLITUDES[::-1], degenerated_law(AMPLITUDES, 468e-6, 0.9, 8, 27)),
    (AMPLITUDES, degenerated_law(AMPLITUDES, 468e-6, 0.9, 8, 27)[::-1]),
    (AMPLITUDES[:2], degenerated_law(AMPLITUDES[:2], 468e-6, 0.9, 8, 27)),
    (AMPLITUDES, degenerated_law(AMPLITUDES, 468e-6, 0.9, 8, 27) - 0.5e-3),
    (AMPLITUDES, degenerated_law(AMPLITUDES, 468e-6, 4.0, 0, 27)),
])
def test_degenerated_fit_refuses_bad_input(amplitudes, currents):
    with pytest.raises(ValueError):
        fit_degenerated(amplitudes, currents, 468e-6, 27)
