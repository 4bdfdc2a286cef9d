# ----------------------------------------------------------------------
# noise.py   held amplifier noise and its folding by the chopper
# ----------------------------------------------------------------------
import math

import numpy as np


def held_density(frequency, white, corner):
    """S(f) = W^2 (1 + f_c / f), input-referred, V^2/Hz, choppers held."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0):
        raise ValueError("frequencies must be positive")
    return white**2 * (1.0 + corner / frequency)


def chopped_density(frequency, white, corner, f_chop, harmonics=99):
    """Base-band density of the chopped amplifier.

    S_chop(f) = sum over odd n of (2 / (n pi))^2 (S(|f - n f_ch|) + S(f + n f_ch))

    The square-wave chopper carries the held amplifier's noise around
    each odd harmonic n f_ch down to the base band with the weight of
    that harmonic.  For white noise the weights sum to one.
    """
    frequency = np.asarray(frequency, dtype=float)
    total = np.zeros_like(frequency)
    for n in range(1, harmonics + 1, 2):
        weight = (2.0 / (n * math.pi)) ** 2
        below = np.abs(frequency - n * f_chop)
        total += weight * (held_density(below, white, corner)
                           + held_density(frequency + n * f_chop, white, corner))
    return total


def held_record(samples, rate, white, corner, rng):
    """Gaussian noise of density W^2 (1 + f_c/f), shaped in frequency.

    The 1/f part is cut off below one bin, so the record has no DC.
    """
    spectrum = np.fft.rfft(rng.standard_normal(samples))
    frequency = np.fft.rfftfreq(samples, 1.0 / rate)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(1.0 + corner / frequency[1:])
    # unit white density is a standard deviation of sqrt(rate / 2)
    return white * math.sqrt(rate / 2.0) * np.fft.irfft(spectrum * shape, samples)


def chopped_record(duration, white, corner, f_chop, seed, points_per_period=16):
    """Input-referred noise of the chopped amplifier, one value a period.

    The held amplifier's noise n(t) sits between CHin and CHmid, so the
    input sees n(t) times the chopper's square wave.  Each value is the
    average over one whole chopper period, as the output is read.
    """
    rng = np.random.default_rng(seed)
    periods = int(round(duration * f_chop))
    rate = f_chop * points_per_period
    held = held_record(periods * points_per_period, rate, white, corner, rng)
    square = np.where(np.arange(points_per_period) < points_per_period // 2, 1.0, -1.0)
    chopped = held.reshape(periods, points_per_period) * square
    return chopped.mean(axis=1), f_chop


def band_rms(record, rate, f_low, f_high):
    """rms of a record within [f_low, f_high], from its FFT."""
    spectrum = np.fft.rfft(record - np.mean(record))
    frequency = np.fft.rfftfreq(len(record), 1.0 / rate)
    inside = (frequency >= f_low) & (frequency <= f_high)
    power = 2.0 * np.sum(np.abs(spectrum[inside]) ** 2) / len(record) ** 2
    return math.sqrt(power)


def density_estimate(record, rate, segments=8):
    """One-sided density by averaged periodograms with a Hann window."""
    length = len(record) // segments
    if length < 16:
        raise ValueError("record too short for the segments")
    window = np.hanning(length)
    scale = rate * np.sum(window**2)
    total = np.zeros(length // 2 + 1)
    for index in range(segments):
        piece = record[index * length:(index + 1) * length]
        piece = piece - np.mean(piece)
        total += np.abs(np.fft.rfft(piece * window)) ** 2
    density = 2.0 * total / (segments * scale)
    return np.fft.rfftfreq(length, 1.0 / rate), density
