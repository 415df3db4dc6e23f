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


def degenerated_law(amplitudes, ic0, eta, resistance, temperature):
    """Collector current of the pair, i = 2 Ic0 I0(eta A / Vt) exp(-(i - 2 Ic0) R / Vt), at each base amplitude in V.

    The rise of the mean current across R, the pair's series resistance at
    baseband, lowers the junctions' bias. The implicit law is solved for
    y = i / 2 Ic0 by Newton's method on ln y - ln I0 + k (y - 1), which is
    concave, so the iterates rise to the root after the first.
    """
    bessel = np.i0(eta * np.asarray(amplitudes, dtype=float) / thermal_voltage(temperature))
    k = 2 * ic0 * resistance / thermal_voltage(temperature)
    ratio = bessel.copy()
    for _ in range(8):
        ratio = ratio - (np.log(ratio / bessel) + k * (ratio - 1)) / (1 / ratio + k)
    return 2 * ic0 * ratio


def fit_degenerated(amplitudes, currents, ic0, temperature, largest=100.0):
    """The eta and series resistance whose currents best match the measured ones, by least squares.

    The misfit is taken on each level's current. For each resistance of a grid
    that narrows around the least misfit, the best eta has one minimum.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if amplitudes.shape != currents.shape or amplitudes.ndim != 1 or len(amplitudes) < 3:
        raise ValueError("need one current for each of at least three amplitudes")
    if np.any(np.diff(amplitudes) <= 0) or amplitudes[0] <= 0:
        raise ValueError("amplitudes must rise from above zero")
    if ic0 <= 0:
        raise ValueError("Ic0 must be positive")
    if currents[0] <= 2 * ic0 or np.any(np.diff(currents) <= 0):
        raise ValueError("currents must rise above 2 Ic0 with the amplitude")

    def misfit(etas, resistances):
        law = degenerated_law(amplitudes, ic0, etas[:, None], resistances[:, None], temperature)
        return np.sum((law - currents) ** 2, axis=-1)

    def best_etas(resistances):
        """For each resistance the best eta, by golden sections side by side."""
        ratio = (np.sqrt(5) - 1) / 2
        low, high = np.zeros_like(resistances), np.full_like(resistances, 3.0)
        for _ in range(60):
            left, right = high - ratio * (high - low), low + ratio * (high - low)
            leftward = misfit(left, resistances) < misfit(right, resistances)
            high, low = np.where(leftward, right, high), np.where(leftward, low, left)
        return (low + high) / 2

    resistances = np.linspace(0.0, largest, 41)
    for narrowing in range(6):
        etas = best_etas(resistances)
        index = int(np.argmin(misfit(etas, resistances)))
        if narrowing == 0 and (index == len(resistances) - 1 or etas[index] > 3.0 - 1e-6):
            raise ValueError("the measured currents need a larger eta or resistance than the fit allows")
        eta, resistance = etas[index], resistances[index]
        resistances = np.linspace(resistances[max(index - 1, 0)], resistances[min(index + 1, len(resistances) - 1)], 41)
    return float(eta), float(resistance)
