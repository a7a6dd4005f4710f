"""Spectrum of a coherently sampled record: SFDR, SNR and SINAD.

The record x[0..N-1] holds exactly `cycles` periods of the input tone (cycles and N coprime), so
the tone falls on bin `cycles` with no window. Harmonic k of the tone folds to the bin
|((k * cycles + N/2) mod N) - N/2|. DC (bin 0) is left out of every sum.

    SFDR  = P(tone) / max P(any other bin)                        [dB]
    SNR   = P(tone) / sum P(bins that are neither tone nor harmonics 2..n_harm)
    SINAD = P(tone) / sum P(every bin but the tone)
"""
import math

import numpy as np


class SpectrumError(ValueError):
    pass


def fold(k, cycles, n):
    b = (k * cycles) % n
    return min(b, n - b)


def power_bins(x):
    x = np.asarray(x, float)
    if x.ndim != 1:
        raise SpectrumError("record must be one-dimensional")
    if len(x) < 16:
        raise SpectrumError(f"record of {len(x)} samples is too short (at least 16)")
    if not np.all(np.isfinite(x)):
        raise SpectrumError("record holds non-finite samples")
    n = len(x)
    spec = np.fft.rfft(x - np.mean(x)) / n
    p = np.abs(spec) ** 2
    p[1:] *= 2.0            # one-sided
    if n % 2 == 0:
        p[-1] /= 2.0         # Nyquist bin is not doubled
    return p


def analyse(x, cycles, n_harm=9):
    x = np.asarray(x, float)
    n = len(x)
    p = power_bins(x)
    if not (0 < cycles < n / 2):
        raise SpectrumError(f"tone bin {cycles} outside 1..N/2-1")
    if math.gcd(int(cycles), n) != 1:
        raise SpectrumError(f"cycles {cycles} and N {n} are not coprime: the record is not coherent")
    p_sig = p[cycles]
    if p_sig <= 0:
        raise SpectrumError("no power in the tone bin")
    others = np.delete(p[1:], cycles - 1)
    spur = float(np.max(others)) if len(others) else 0.0
    harm = sorted({fold(k, cycles, n) for k in range(2, n_harm + 1)} - {0, cycles})
    noise_mask = np.ones(len(p), bool)
    noise_mask[0] = False
    noise_mask[cycles] = False
    noise_mask[harm] = False
    p_noise = float(np.sum(p[noise_mask]))
    p_all = float(np.sum(p[1:]) - p_sig)
    db = lambda a, b: 10 * math.log10(a / b) if b > 0 else float("inf")
    return {"sfdr_db": db(p_sig, spur), "snr_db": db(p_sig, p_noise),
            "sinad_db": db(p_sig, p_all), "amplitude": math.sqrt(2 * p_sig),
            "harmonic_bins": harm}
