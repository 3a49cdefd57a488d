"""Noise and jitter arithmetic of the line's benches.

Densities are one-sided. A noise source is built as ngspice's trnoise builds one, but from a fixed seed: a Gaussian
sample of rms NA every NT, linear between samples, of white density 2 NA^2 NT up to about 1/(4 NT), plus Kasdin's
1/f^alpha sequence driven by white samples of rms NAMP, of density 2 NAMP^2 NT / (2 pi f NT)^alpha.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
# the flicker exponents that a fit tries
ALPHAS = np.round(np.arange(0.5, 1.5001, 0.01), 2)
WARM = 4


class NoiseError(ValueError):
    pass


def finite(values, what):
    values = np.asarray(values, float)
    if values.ndim != 1 or not len(values):
        raise NoiseError(f"{what}: no values")
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{what}: a value that is not finite")
    return values


def band_power(frequency, density, low, high):
    """Integral of a density over low to high, trapezoidal in log frequency, from a sweep that spans the band."""
    frequency = finite(frequency, "frequency")
    density = finite(density, "density")
    if len(frequency) != len(density):
        raise NoiseError("frequency and density differ in length")
    if not 0 < low < high:
        raise NoiseError(f"band {low:g} to {high:g} Hz is not a band")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("frequency does not rise from above zero")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not span {low:g} to {high:g} Hz")
    if np.any(density < 0):
        raise NoiseError("a negative density")
    grid = np.log(frequency)
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[math.log(low)], grid[inside], [math.log(high)]])
    values = np.interp(points, grid, density * frequency)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def sampled_power(time, values, low, high, skip=0.0):
    """Power of a waveform between low and high from its periodogram, on samples at one step after `skip`."""
    time = finite(time, "time")
    values = finite(values, "values")
    if len(time) != len(values):
        raise NoiseError("time and values differ in length")
    keep = time >= time[0] + skip
    time, values = time[keep], values[keep]
    if len(time) < 16:
        raise NoiseError(f"{len(time)} samples after {skip:g} s")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise NoiseError("the samples are not at one time step")
    step = float(step.mean())
    count = len(values)
    if not 0 < low < high or high > 0.5 / step:
        raise NoiseError(f"band {low:g} to {high:g} Hz is not inside the samples' 0 to {0.5 / step:g} Hz")
    spectrum = np.fft.rfft(values - values.mean())
    frequency = np.fft.rfftfreq(count, step)
    if frequency[1] > low:
        raise NoiseError(f"the record of {count * step:g} s is too short for a band from {low:g} Hz")
    density = 2 * np.abs(spectrum) ** 2 * step / count
    inside = (frequency >= low) & (frequency <= high)
    return float(density[inside].sum() * frequency[1])


def db(power, reference):
    if power <= 0 or reference <= 0:
        raise NoiseError(f"power {power:g} against {reference:g}: both must be positive")
    return 10 * math.log10(power / reference)


def fit(frequency, density, low, high):
    """White plus 1/f^alpha, W + A / f^alpha, fitted in relative error over low to high; W, A and alpha."""
    frequency = finite(frequency, "frequency")
    density = finite(density, "density")
    if len(frequency) != len(density):
        raise NoiseError("frequency and density differ in length")
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 5:
        raise NoiseError(f"{inside.sum()} points of the sweep between {low:g} and {high:g} Hz, where the fit needs 5")
    f, s = frequency[inside], density[inside]
    if np.any(s <= 0):
        raise NoiseError("a density that is not positive inside the fit's band")
    best = None
    for alpha in ALPHAS:
        basis = np.stack([np.ones_like(f), f ** -alpha], axis=1) / s[:, None]
        both, *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
        # least squares with neither part below zero: both parts, or the better of one part alone
        column = basis.T
        single = [np.array([column[0].sum() / (column[0] ** 2).sum(), 0.0]),
                  np.array([0.0, column[1].sum() / (column[1] ** 2).sum()])]
        for values in ([both] if min(both) >= 0 else []) + single:
            error = float(np.sum((basis @ values - 1) ** 2))
            if best is None or error < best[0]:
                best = (error, float(values[0]), float(values[1]), float(alpha))
    return best[1:]


def fitted(frequency, white, flicker, alpha):
    return white + flicker * np.asarray(frequency, float) ** -alpha


def amplitudes(white, flicker, alpha, step):
    """NA and NAMP of a source of time step `step` with density W + A / f^alpha."""
    if white < 0 or flicker < 0 or step <= 0 or not 0 < alpha < 2:
        raise NoiseError(f"no noise source for W {white:g}, A {flicker:g}, alpha {alpha:g}, step {step:g}")
    return math.sqrt(white / (2 * step)), math.sqrt(flicker * (2 * math.pi * step) ** alpha / (2 * step))


def kasdin(drive, alpha):
    """1/f^alpha sequence from white samples: the drive filtered by h0 = 1, hk = h(k-1) (alpha/2 + k - 1) / k."""
    count = len(drive)
    taps = np.ones(count)
    k = np.arange(1, count)
    taps[1:] = np.cumprod((alpha / 2 + k - 1) / k)
    size = 2 * count
    return np.fft.irfft(np.fft.rfft(taps, size) * np.fft.rfft(drive, size), size)[:count]


def sequence(count, seed, white, flicker, alpha, step):
    """Samples of a source of density W + A / f^alpha at `step`, from a fixed seed. Kasdin's sequence starts from
    rest, which leaves its first stretch short of power near 1/f, so it is drawn over WARM times the count and its
    last `count` samples are kept."""
    if count < 2:
        raise NoiseError(f"a source of {count} samples")
    na, namp = amplitudes(white, flicker, alpha, step)
    random = np.random.default_rng(seed)
    values = na * random.standard_normal(count)
    if namp > 0:
        values += kasdin(namp * random.standard_normal(WARM * count), alpha)[-count:]
    return values


def current_density(voltage_density, impedance):
    """Current density at a node from its voltage density (V^2/Hz) and impedance magnitude (ohm)."""
    voltage_density = finite(voltage_density, "voltage density")
    impedance = finite(impedance, "impedance")
    if len(voltage_density) != len(impedance):
        raise NoiseError("voltage density and impedance differ in length")
    if np.any(impedance <= 0):
        raise NoiseError("an impedance that is not positive")
    return voltage_density / impedance ** 2


def edge_deviations(times, period):
    """Each edge of one sense against the ideal clock of `period`: its time less n periods, less the mean."""
    times = finite(times, "edge times")
    if len(times) < 2:
        raise NoiseError(f"{len(times)} edges")
    gaps = np.diff(times)
    if np.any(np.abs(gaps - period) > period / 4):
        worst = gaps[np.argmax(np.abs(gaps - period))]
        raise NoiseError(f"an edge {worst * 1e12:.1f} ps after the one before, where the clock gives {period * 1e12:.1f} ps")
    offsets = times - period * np.arange(len(times))
    return offsets - offsets.mean()


def jitter(rises, falls, period, window=None):
    """rms of both senses' deviations together and their count. With a window of that many edges of both senses,
    each sense's deviations are taken against their own mean in each window, the record cut into whole windows."""
    rises, falls = finite(rises, "rising edge times"), finite(falls, "falling edge times")
    if window is None:
        chunks = [(rises, falls)]
    else:
        if window < 4 or window % 2:
            raise NoiseError(f"a window of {window} edges; it takes an even number of at least 4")
        half = window // 2
        count = min(len(rises), len(falls)) // half
        if not count:
            raise NoiseError(f"{len(rises)} rising and {len(falls)} falling edges, short of one window of {window}")
        chunks = [(rises[i * half:(i + 1) * half], falls[i * half:(i + 1) * half]) for i in range(count)]
    deviations = np.concatenate([edge_deviations(part, period) for pair in chunks for part in pair])
    return float(np.sqrt(np.mean(deviations ** 2))), len(deviations)


def upper_bound(rms, count):
    """Upper 95 % bound of an rms from `count` edges."""
    if count < 1 or rms < 0:
        raise NoiseError(f"no bound for rms {rms:g} of {count} edges")
    return rms * (1 + 2 / math.sqrt(2 * count))


def share(total, part):
    """What is left of `total` without `part`, root of the difference of squares, zero where part is larger."""
    if total < 0 or part < 0:
        raise NoiseError("a negative rms")
    return math.sqrt(max(total ** 2 - part ** 2, 0.0))


def thermal(celsius, capacitance):
    """kT/C in V^2."""
    if capacitance <= 0:
        raise NoiseError(f"capacitance {capacitance:g} F")
    return BOLTZMANN * (celsius + KELVIN) / capacitance


def pole(frequency, impedance):
    """Resistance at the sweep's first point and the capacitance that the -3 dB point gives, for a single pole."""
    frequency = finite(frequency, "frequency")
    impedance = finite(impedance, "impedance")
    resistance = impedance[0]
    below = np.flatnonzero(impedance < resistance / math.sqrt(2))
    if not len(below) or below[0] == 0:
        raise NoiseError("the impedance does not fall by 3 dB inside the sweep")
    i = below[0]
    target = math.log(resistance / math.sqrt(2))
    span = math.log(impedance[i]) - math.log(impedance[i - 1])
    corner = math.exp(math.log(frequency[i - 1]) + (target - math.log(impedance[i - 1])) / span
                      * (math.log(frequency[i]) - math.log(frequency[i - 1])))
    return float(resistance), float(1 / (2 * math.pi * corner * resistance))
