"""Read-failure model: the bitline differential at sense time against the sense amplifier's offset and noise."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.special import logsumexp
from scipy.stats import norm


@dataclass(frozen=True)
class ReadCurrent:
    """The cell's read current against the bitline voltage, from a held bitline."""

    voltage: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        voltage, current = np.asarray(self.voltage, dtype=float), np.asarray(self.current, dtype=float)
        if voltage.ndim != 1 or len(voltage) < 2 or len(voltage) != len(current):
            raise ValueError("the read current needs two or more points, one current for each voltage")
        if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
            raise ValueError("the read current holds values that are not finite")
        order = np.argsort(voltage)
        if np.any(np.diff(voltage[order]) <= 0):
            raise ValueError("the read current has two points at one voltage")
        object.__setattr__(self, "voltage", voltage[order])
        object.__setattr__(self, "current", current[order])

    def at(self, voltage):
        """Current at each bitline voltage, held at the end values outside the measured range."""
        return np.interp(voltage, self.voltage, self.current)


@dataclass(frozen=True)
class Bitline:
    """The bitline as a charge drawn from it (C) against its voltage, with the other bitline beside it.

    The charge starts at zero at the precharge level and rises as the bitline falls.
    """

    charge: np.ndarray
    voltage: np.ndarray
    other: np.ndarray

    def __post_init__(self):
        arrays = [np.asarray(a, dtype=float) for a in (self.charge, self.voltage, self.other)]
        charge, voltage, other = arrays
        if charge.ndim != 1 or len(charge) < 2 or not len(charge) == len(voltage) == len(other):
            raise ValueError("the bitline needs two or more points, with a voltage on both bitlines for each charge")
        if not all(np.all(np.isfinite(a)) for a in arrays):
            raise ValueError("the bitline holds values that are not finite")
        if charge[0] != 0 or np.any(np.diff(charge) <= 0) or np.any(np.diff(voltage) >= 0):
            raise ValueError("the charge must start at zero and rise while the bitline voltage falls")
        for name, value in zip(("charge", "voltage", "other"), arrays):
            object.__setattr__(self, name, value)

    @property
    def precharge(self):
        return float(self.voltage[0])

    def capacitance(self, swing):
        """Mean capacitance (F) over the first `swing` volts of the discharge."""
        if not 0 < swing < self.voltage[0] - self.voltage[-1]:
            raise ValueError(f"a swing of {swing} V lies outside the measured discharge")
        return float(np.interp(swing, self.voltage[0] - self.voltage, self.charge)) / swing


def discharge_time(read_current, bitline):
    """Time (s) from the start of the read current to each point of the bitline: t = integral of dQ / I_read."""
    current = read_current.at(bitline.voltage)
    if current[0] <= 0:
        raise ValueError("the cell draws no read current at the precharge level")
    # A cell that stops drawing current never takes the bitline further, so its time there is unbounded.
    rate = 1 / np.maximum(current, current[0] * 1e-9)
    steps = np.diff(bitline.charge) * (rate[1:] + rate[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def bitline_differential(read_current, bitline, t_sense, onset=0.0):
    """Differential v(BLB) - v(BL) (V) at `t_sense` after WL 50 %, for a read current that starts `onset` later."""
    if not (math.isfinite(t_sense) and t_sense > 0 and math.isfinite(onset)):
        raise ValueError(f"the sense time must be positive and the onset finite, not {t_sense} and {onset}")
    t_sense -= onset
    if t_sense <= 0:
        return float(bitline.other[0] - bitline.voltage[0])
    elapsed = discharge_time(read_current, bitline)
    if t_sense > elapsed[-1]:
        raise ValueError(
            f"the measured discharge ends {elapsed[-1] * 1e9:.3g} ns after WL, before the sense time"
            f" of {t_sense * 1e9:.3g} ns"
        )
    voltage = float(np.interp(t_sense, elapsed, bitline.voltage))
    other = float(np.interp(t_sense, elapsed, bitline.other))
    return other - voltage


def linear_differential(read_current, capacitance, t_sense):
    """The small-swing form dV = I_read t / C_bl."""
    if capacitance <= 0:
        raise ValueError(f"the bitline capacitance must be positive, not {capacitance}")
    return read_current * t_sense / capacitance


def residual_sigma(lsb):
    """Spread of an offset left uniform within one LSB either side of zero."""
    if not (math.isfinite(lsb) and lsb > 0):
        raise ValueError(f"the LSB must be positive, not {lsb}")
    return lsb / math.sqrt(3)


def total_sigma(*sigmas):
    """Independent spreads added in power."""
    if not sigmas or any(not math.isfinite(s) or s < 0 for s in sigmas):
        raise ValueError(f"spreads must be finite and not negative: {sigmas}")
    return math.sqrt(sum(s * s for s in sigmas))


def latch_noise(frequency, density, t_sample):
    """Input-referred noise (V rms) of a latch that integrates its input for `t_sample`.

    `density` is the input-referred noise (V/sqrt(Hz)) of the sampling operating point. Integration over t_sample
    weights it with sinc^2(f t_sample), which for white noise S gives S^2 / (2 t_sample). The spectrum is
    interpolated on a log scale between its points and taken as zero outside them.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or len(frequency) != len(density):
        raise ValueError("the noise spectrum needs two or more points, one density for each frequency")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise ValueError("the noise spectrum needs rising positive frequencies and positive densities")
    if not (math.isfinite(t_sample) and t_sample > 0):
        raise ValueError(f"the sampling time must be positive, not {t_sample}")
    decades = math.log10(frequency[-1] / frequency[0])
    fine = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), max(2, int(decades * 400)))
    power = 10 ** np.interp(np.log10(fine), np.log10(frequency), 2 * np.log10(density))
    weighted = power * np.sinc(fine * t_sample) ** 2
    return math.sqrt(float(np.sum(np.diff(fine) * (weighted[1:] + weighted[:-1]) / 2)))


def failure_probability(differential, offset, sigma):
    """P_fail = Phi(-(dV - offset) / sigma), with the offset taken against the read."""
    if not (math.isfinite(sigma) and sigma > 0):
        raise ValueError(f"the total spread must be positive, not {sigma}")
    return float(norm.sf((differential - offset) / sigma))


def log10_failure_probability(differential, offset, sigma):
    """log10 of failure_probability, which stays finite where the probability itself underflows."""
    if not (math.isfinite(sigma) and sigma > 0):
        raise ValueError(f"the total spread must be positive, not {sigma}")
    return float(norm.logsf((differential - offset) / sigma)) / math.log(10)


def error_percent(model, transistors):
    """Disagreement of the model with the transistors, in percent of the transistors' value."""
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors <= 0:
        raise ValueError(f"the transistors' value must be positive and both finite: {model}, {transistors}")
    return 100 * abs(model - transistors) / transistors



def scaled(read_current, factor):
    """The same characteristic with every current multiplied by `factor`."""
    return ReadCurrent(read_current.voltage, read_current.current * factor)


def log10_failure_probability_spread(read_current, bitline, t_sense, onset, relative_sigma, offset, sigma):
    """log10 P_fail of a cell whose read current is normal about the measured one with `relative_sigma`.

    Integrates P_fail over the read current, I = I_read (1 + relative_sigma z) with z standard normal. A cell
    with no current leaves no differential, and a strong one that takes the bitline to the bottom keeps the
    differential at the end of the measured discharge.
    """
    if not (math.isfinite(relative_sigma) and relative_sigma >= 0):
        raise ValueError(f"the read current's relative sigma must be finite and not negative, not {relative_sigma}")
    if relative_sigma == 0:
        return log10_failure_probability(bitline_differential(read_current, bitline, t_sense, onset), offset, sigma)
    if not (math.isfinite(sigma) and sigma > 0):
        raise ValueError(f"the total spread must be positive, not {sigma}")

    bottom = float(bitline.other[-1] - bitline.voltage[-1])
    z = np.linspace(-1 / relative_sigma, 8.0, 1201)[1:]
    differential = np.empty_like(z)
    for index, value in enumerate(z):
        try:
            differential[index] = bitline_differential(scaled(read_current, 1 + relative_sigma * value), bitline,
                                                       t_sense, onset)
        except ValueError:
            differential[index] = bottom

    # P = Phi(-1/s) Phi(offset/sigma) + integral of phi(z) Phi(-(dV(z) - offset)/sigma), summed in logs
    terms = norm.logpdf(z) + norm.logsf((differential - offset) / sigma)
    weights = np.full(len(z), z[1] - z[0])
    weights[[0, -1]] /= 2
    parts = [logsumexp(terms, b=weights), norm.logcdf(-1 / relative_sigma) + norm.logcdf(offset / sigma)]
    return float(logsumexp(parts)) / math.log(10)
