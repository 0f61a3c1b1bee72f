"""Leeson's phase-noise estimate and the tank equations it rests on.

ngspice has no periodic noise analysis, so every phase-noise figure of the project is this estimate.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


class EstimateError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise EstimateError(f"{name} must be a finite positive number, not {value!r}")


def parallel_resistance(q, frequency, inductance):
    """Rp = Q * w * L of a tank whose inductance L (here the differential 2L) has quality factor Q."""
    _positive(q=q, frequency=frequency, inductance=inductance)
    return q * 2 * math.pi * frequency * inductance


def tank_capacitance(frequency, inductance):
    _positive(frequency=frequency, inductance=inductance)
    return 1 / ((2 * math.pi * frequency) ** 2 * inductance)


def required_gm(rp, safety=2.0):
    """Transconductance of each device of a cross-coupled pair whose -2/gm cancels Rp / safety."""
    _positive(rp=rp, safety=safety)
    return 2 * safety / rp


def aspect_ratio(gm, current, k_prime):
    """W/L of a square-law device that gives gm at a drain current, with k' = mu Cox."""
    _positive(gm=gm, current=current, k_prime=k_prime)
    return gm ** 2 / (2 * k_prime * current)


def signal_power(vpk, rp):
    """Ps = Vpk^2 / (2 Rp), the carrier power in the tank's loss."""
    _positive(vpk=vpk, rp=rp)
    return vpk ** 2 / (2 * rp)


def loaded_q(frequency, susceptance_slope, conductance):
    """QL = w0 (dB/dw) / (2 G) of a parallel tank, from its admittance G + jB near resonance."""
    _positive(frequency=frequency, susceptance_slope=susceptance_slope, conductance=conductance)
    return 2 * math.pi * frequency * susceptance_slope / (2 * conductance)


def noise_factor(core_density, conductance, temp_k, tail_density=0.0):
    """F from the differential noise current at the tank (core and loss together, A^2/Hz) and the tail's.

    The tail's drain noise near 2 f0 (A^2/Hz) is folded in with the factor 4/9 of Rael and Abidi.
    """
    _positive(core_density=core_density, conductance=conductance, temp_k=temp_k)
    if not (math.isfinite(tail_density) and tail_density >= 0):
        raise EstimateError(f"tail_density must be finite and not negative, not {tail_density!r}")
    thermal = 4 * BOLTZMANN * temp_k
    core = core_density / (thermal * conductance)
    tail = (4 / 9) * tail_density / (thermal * conductance)
    return core, tail


def phase_noise(offset, f0, factor, ql, ps, fc, temp_k):
    """L(df) = 10 log10[(2 F k T / Ps) (1 + (f0 / (2 QL df))^2) (1 + fc / df)] in dBc/Hz."""
    _positive(offset=offset, f0=f0, factor=factor, ql=ql, ps=ps, temp_k=temp_k)
    if not (math.isfinite(fc) and fc >= 0):
        raise EstimateError(f"fc must be finite and not negative, not {fc!r}")
    if factor < 1:
        raise EstimateError(f"a noise factor under 1 ({factor:.3g}) cannot be right")
    spread = 1 + (f0 / (2 * ql * offset)) ** 2
    return 10 * math.log10(2 * factor * BOLTZMANN * temp_k / ps * spread * (1 + fc / offset))


def modulation_noise(offset, sensitivity, density):
    """L(df) = 10 log10[K^2 S(df) / (2 df^2)] in dBc/Hz, for a noise of single-sided density S that moves
    the frequency by K (Hz/V with S in V^2/Hz, or Hz/A with S in A^2/Hz).

    The phase is 2 pi K times the noise's integral, so its single-sided density is (K / df)^2 S; in the
    small-angle limit each sideband holds half of it.
    """
    _positive(offset=offset, density=density)
    if not (math.isfinite(sensitivity) and sensitivity != 0):
        raise EstimateError(f"the sensitivity must be finite and not zero, not {sensitivity!r}")
    return 10 * math.log10(sensitivity ** 2 * density / (2 * offset ** 2))


def combine(levels):
    """Total of uncorrelated phase-noise terms in dBc/Hz."""
    levels = list(levels)
    if not levels or not all(math.isfinite(level) for level in levels):
        raise EstimateError(f"the terms must be finite levels in dBc/Hz, not {levels!r}")
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def flicker_corner(frequency, density, white):
    """The frequency below which the noise density first exceeds twice its white level, by log interpolation."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    _positive(white=white)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise EstimateError("the noise spectrum needs two or more points of frequency and density")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(np.diff(frequency) > 0)):
        raise EstimateError("the noise spectrum must be positive, finite and in rising frequency")
    above = density > 2 * white
    if not above[0]:
        return 0.0
    if above.all():
        raise EstimateError("the noise never falls to twice its white level inside the sweep")
    last = int(np.nonzero(~above)[0][0])
    low, high = last - 1, last
    share = (math.log(2 * white) - math.log(density[low])) / (math.log(density[high]) - math.log(density[low]))
    return float(math.exp(math.log(frequency[low]) + share * (math.log(frequency[high]) - math.log(frequency[low]))))


def flicker_corner_fit(frequency, density, low, high, worst=0.25):
    """fc = K / W of the fit S = W + K / f to the noise density between low and high, in Hz.

    The band must lie below any corner where the white level itself falls, such as that of a bias
    network's thermal noise behind a coupling capacitor, because a level read above such a corner
    would count that white noise as flicker noise. The fit weighs each point by its own level.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise EstimateError("the noise spectrum needs two or more points of frequency and density")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(np.diff(frequency) > 0)):
        raise EstimateError("the noise spectrum must be positive, finite and in rising frequency")
    _positive(low=low, high=high)
    inside = (frequency >= low) & (frequency <= high)
    if low >= high or inside.sum() < 4:
        raise EstimateError(f"the fit from {low:g} to {high:g} Hz needs four or more points of the spectrum")
    f, s = frequency[inside], density[inside]
    design = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(s), rcond=None)
    if white <= 0:
        raise EstimateError(f"the spectrum from {low:g} to {high:g} Hz has no white level to fit")
    flicker = max(flicker, 0.0)
    error = np.max(np.abs((white + flicker / f) / s - 1))
    if error > worst:
        raise EstimateError(f"the spectrum from {low:g} to {high:g} Hz is not a white level plus a 1/f part "
                            f"(worst point {100 * error:.0f}% off the fit)")
    return float(flicker / white)
