import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasurementError(ValueError):
    """The data can't give the figure asked for."""


def db10(power):
    return 10.0 * np.log10(power)


def db20(value):
    return 20.0 * np.log10(np.abs(value))


def s_from_ac(v1_forward, v2_forward, v1_reverse, v2_reverse):
    """Two-port S-parameters from two AC runs with 50 ohm terminations and a source of
    amplitude 1 behind port 1 (forward) or port 2 (reverse). v1 and v2 are the port
    voltages at the terminations' inner ends. Returns an array (frequencies, 2, 2)."""
    arrays = [np.atleast_1d(np.asarray(v, dtype=complex))
              for v in (v1_forward, v2_forward, v1_reverse, v2_reverse)]
    if len({a.shape for a in arrays}) != 1:
        raise MeasurementError("port voltages of unequal length")
    v1f, v2f, v1r, v2r = arrays
    s = np.empty(v1f.shape + (2, 2), dtype=complex)
    s[..., 0, 0] = 2.0 * v1f - 1.0
    s[..., 1, 0] = 2.0 * v2f
    s[..., 0, 1] = 2.0 * v1r
    s[..., 1, 1] = 2.0 * v2r - 1.0
    return s


def rollett_k(s):
    """Rollett stability factor for each frequency of an (n, 2, 2) array."""
    s = np.asarray(s, dtype=complex)
    delta = s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]
    transfer = np.abs(s[..., 0, 1] * s[..., 1, 0])
    if np.any(transfer == 0):
        raise MeasurementError("S12*S21 is zero, so K is undefined")
    return (1 - np.abs(s[..., 0, 0]) ** 2 - np.abs(s[..., 1, 1]) ** 2
            + np.abs(delta) ** 2) / (2 * transfer)


def noise_figure_db(inoise_density, source_ohm=50.0):
    """NF from the input-referred noise density (V/rtHz) of everything but the source
    resistor, which is noiseless in the simulation; the source counts at 290 K."""
    density = np.asarray(inoise_density, dtype=float)
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("noise density must be finite and not negative")
    return db10(1.0 + density ** 2 / (4 * BOLTZMANN * T0 * source_ohm))


def worst_near_best(gain_db, values, window_db=0.5, worst=max):
    """The worst of `values` over the codes whose gain is within window_db of the best."""
    gain_db = np.asarray(gain_db, dtype=float)
    values = np.asarray(values, dtype=float)
    if gain_db.shape != values.shape or gain_db.size == 0:
        raise MeasurementError("gains and values must be equal, non-empty lists")
    near = gain_db >= gain_db.max() - window_db
    return worst(values[near])


def iip3_dbm(input_dbm, fundamental_dbm, intermod_dbm):
    """Input IP3 from one tone's input power and the output fundamental and third-order
    products (same reference), by the 1:3 slope extrapolation."""
    if intermod_dbm >= fundamental_dbm:
        raise MeasurementError("third-order product is not below the fundamental")
    return input_dbm + (fundamental_dbm - intermod_dbm) / 2.0


def tone_power_dbm(time, voltage, frequencies, load_ohm=50.0):
    """Power in dBm into load_ohm of each tone, from a uniformly sampled window that holds
    a whole number of periods of every tone."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 16 or time.shape != voltage.shape:
        raise MeasurementError("too few or unequal samples")
    step = np.diff(time)
    if np.ptp(step) > 1e-6 * step.mean():
        raise MeasurementError("samples are not uniform")
    span = time.size * step.mean()
    spectrum = np.fft.rfft(voltage) * 2.0 / time.size
    powers = []
    for frequency in frequencies:
        index = frequency * span
        if abs(index - round(index)) > 1e-6:
            raise MeasurementError(f"{frequency} Hz is not on the window's bins")
        amplitude = abs(spectrum[int(round(index))])
        powers.append(db10(amplitude ** 2 / (2 * load_ohm) / 1e-3))
    return powers


def crossing(time, signal, level, rising=True, after=None):
    """First time the signal crosses level in the given direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    start = 0 if after is None else np.searchsorted(time, after)
    above = signal[start:] > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if edges.size == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    i = start + edges[0]
    t0, t1, v0, v1 = time[i], time[i + 1], signal[i], signal[i + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def search_time_us(time, reset_n, done, vdd):
    """Time from reset release to done, from the two waveforms."""
    release = crossing(time, reset_n, vdd / 2, rising=True)
    finish = crossing(time, done, vdd / 2, rising=True, after=release)
    return (finish - release) * 1e6
