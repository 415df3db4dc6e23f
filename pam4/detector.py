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
    """The eta whose steps between levels best match the measured steps, by least squares.

    The steps rise with eta, so the misfit has one minimum, which a golden-section
    search finds. Amplitudes and currents must both rise.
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
    measured = np.diff(currents)

    def misfit(eta):
        return float(np.sum((np.diff(square_law(amplitudes, ic0, eta, temperature)) - measured) ** 2))

    low, high = 0.0, 2.0
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(120):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if misfit(left) < misfit(right):
            high = right
        else:
            low = left
    eta = (low + high) / 2
    if eta > 2.0 - 1e-6:
        raise ValueError("the measured steps need eta above 2")
    return eta
