import numpy as np

VOLT_PER_KELVIN = 8.617333262e-5  # k/q


def thermal_voltage(temperature):
    """kT/q in V at a temperature in C."""
    return VOLT_PER_KELVIN * (temperature + 273.15)


def window_means(time, value, windows):
    """Mean of a waveform over each (start, stop) window, by the trapezoidal rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    means = []
    for start, stop in windows:
        if not time[0] <= start < stop <= time[-1]:
            raise ValueError(f"window {start:g} to {stop:g} s lies outside the waveform")
        inside = (time > start) & (time < stop)
        points = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(points, time, value)
        means.append(np.trapezoid(values, points) / (stop - start))
    return np.array(means)


def square_law(amplitudes, ic0, eta, temperature):
    """Collector current of the pair, 2 Ic0 I0(eta A / Vt), at each base amplitude in V."""
    return 2 * ic0 * np.i0(eta * np.asarray(amplitudes, dtype=float) / thermal_voltage(temperature))


def fit_eta(amplitudes, currents, ic0, temperature):
    """The eta for which the square law spans the measured currents from the lowest level to the highest.

    The span rises with eta, so a bisection finds it. Amplitudes and currents must both rise.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if amplitudes.shape != currents.shape or amplitudes.ndim != 1 or len(amplitudes) < 2:
        raise ValueError("need one current for each of at least two amplitudes")
    if np.any(np.diff(amplitudes) <= 0) or amplitudes[0] < 0:
        raise ValueError("amplitudes must rise from zero or above")
    if np.any(np.diff(currents) <= 0):
        raise ValueError("currents must rise with the amplitude")
    if ic0 <= 0:
        raise ValueError("Ic0 must be positive")

    def span(eta):
        law = square_law(amplitudes[[0, -1]], ic0, eta, temperature)
        return law[1] - law[0]

    target = currents[-1] - currents[0]
    low, high = 0.0, 2.0
    if target >= span(high):
        raise ValueError(f"the measured span needs eta above {high}")
    for _ in range(60):
        middle = (low + high) / 2
        if span(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2
