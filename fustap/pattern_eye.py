import math
from dataclasses import dataclass

import numpy as np
from scipy.special import erfcinv

from fustap.eye import crossings
from fustap.prbs import UI


@dataclass(frozen=True)
class Pattern:
    """Bits sent one every ui from start on. The eye is read on bits[lead:lead + count]."""
    bits: tuple
    start: float
    lead: int
    count: int
    ui: float = UI

    def window_bits(self):
        return np.array(self.bits[self.lead:self.lead + self.count])

    def window(self, latency):
        first = self.start + self.lead * self.ui + latency
        return first, first + self.count * self.ui

    def centres(self, latency):
        return self.start + (self.lead + np.arange(self.count) + 0.5) * self.ui + latency


def q_factor(error_rate):
    """Distance from the mean, in sigma, beyond which one Gaussian tail holds error_rate."""
    if not 0 < error_rate < 0.5:
        raise ValueError(f"error rate {error_rate!r} is not between 0 and 0.5")
    return math.sqrt(2) * float(erfcinv(2 * error_rate))


# input checks

def check_record(value, time_step):
    value = np.asarray(value, dtype=float)
    if value.ndim != 1 or len(value) < 2:
        raise ValueError("the record needs at least two samples in one column")
    if not np.all(np.isfinite(value)):
        raise ValueError("the record holds nan or inf")
    if not (math.isfinite(time_step) and time_step > 0):
        raise ValueError(f"time step {time_step!r} is not a positive number")
    return value


def check_pattern(pattern):
    bits = np.asarray(pattern.bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("the pattern bits must be 0 or 1")
    if not (math.isfinite(pattern.ui) and pattern.ui > 0 and math.isfinite(pattern.start)):
        raise ValueError("the pattern needs a finite start and a positive bit period")
    if pattern.lead < 0 or pattern.count < 2 or pattern.lead + pattern.count > len(bits):
        raise ValueError(f"window of {pattern.count} bits after {pattern.lead} is not inside "
                         f"the {len(bits)} bits sent")
    window = pattern.window_bits()
    if window.min() == window.max():
        raise ValueError("the window needs both ones and zeros")
    return window


def times_of(value, time_step, first_time):
    return first_time + time_step * np.arange(len(value))


def check_cover(time, pattern, latency):
    start, stop = pattern.window(latency)
    if time[0] > start or time[-1] < stop:
        raise ValueError(
            f"record spans {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
            f"the window is {start * 1e9:.3f} to {stop * 1e9:.3f} ns"
        )


# latency and crossings

def coarse_latency(time, value, time_step, pattern, window):
    """Delay, a whole number of time steps, at which the window bits best match the record."""
    check_cover(time, pattern, 0.0)
    start, stop = pattern.window(0.0)
    longest = min(time[-1] - stop, (pattern.count - 1) * pattern.ui)
    lags = int(math.floor(longest / time_step + 1e-9))

    first = int(np.searchsorted(time, start))
    last = int(np.searchsorted(time, stop))
    slot = np.floor((time[first:last] - start) / pattern.ui).astype(int)
    template = np.where(window[np.clip(slot, 0, pattern.count - 1)] == 1, 1.0, -1.0)
    level = value[first:last + lags] - np.mean(value)

    # The largest correlation wins, never the largest magnitude, so an inverted output
    # is measured as inverted.
    size = 1 << (len(level) - 1).bit_length()
    spectrum = np.fft.rfft(level, size) * np.conj(np.fft.rfft(template, size))
    scores = np.fft.irfft(spectrum, size)[:lags + 1]
    return int(np.argmax(scores)) * time_step


def crossing_phase(times, start, ui):
    """Circular mean phase of the crossings in [0, ui) after start, and their spread in UI."""
    angles = 2 * math.pi * ((times - start) % ui) / ui
    mean_angle = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    mean_phase = (mean_angle / (2 * math.pi) % 1.0) * ui
    deviation = (times - start - mean_phase + ui / 2) % ui - ui / 2
    return mean_phase, float(np.ptp(deviation)) / ui


def find_latency(time, value, time_step, pattern, window):
    """Latency of the bit edges and the crossings' peak-to-peak spread in UI."""
    ui = pattern.ui
    rough = coarse_latency(time, value, time_step, pattern, window)
    start, stop = pattern.window(rough - ui / 2)
    edges = crossings(time, value, start, stop)

    # An output without edges reports a whole UI of jitter, because its eye is closed.
    if len(edges) == 0:
        phase, ddj_ui = (rough % ui), 1.0
    else:
        phase, ddj_ui = crossing_phase(edges, pattern.start, ui)
    latency = phase + ui * round((rough - phase) / ui)

    # Take the bit before when rounding steps past the end of the record.
    if pattern.window(latency)[1] > time[-1] >= pattern.window(latency - ui)[1]:
        latency -= ui
    check_cover(time, pattern, latency)
    return latency, ddj_ui


# figures

def height_mv(samples, window):
    return float(samples[window == 1].min() - samples[window == 0].max()) * 1e3


def bit_errors(samples, window):
    return int(np.count_nonzero((samples > 0) != (window == 1)))


def measure(value, time_step, pattern, first_time=0.0):
    """Latency, eye height, DDJ and bit errors of a record whose sample k is at first_time + k * time_step."""
    value = check_record(value, time_step)
    window = check_pattern(pattern)
    time = times_of(value, time_step, first_time)
    latency, ddj_ui = find_latency(time, value, time_step, pattern, window)
    samples = np.interp(pattern.centres(latency), time, value)
    return {
        "latency": float(latency),
        "height_mv": height_mv(samples, window),
        "ddj_ui": ddj_ui,
        "bit_errors": bit_errors(samples, window),
    }


def measure_with_noise(clean, noisy, time_step, pattern, error_rate, first_time=0.0):
    """The clean record's eye, and the noisy record read at the clean record's eye centres.

    The vertical opening at error_rate is the clean eye height less 2 Q sigma, where sigma is
    the rms of noisy minus clean at those centres.
    """
    clean = check_record(clean, time_step)
    noisy = check_record(noisy, time_step)
    if len(clean) != len(noisy):
        raise ValueError(f"the clean record has {len(clean)} samples, the noisy one {len(noisy)}")
    q = q_factor(error_rate)
    result = measure(clean, time_step, pattern, first_time)

    # Take the nearest sample, not an interpolated value, because interpolating between two
    # samples of white noise would lower its rms.
    nearest = np.rint((pattern.centres(result["latency"]) - first_time) / time_step).astype(int)
    window = pattern.window_bits()
    loud = noisy[nearest]
    sigma = float(np.std(loud - clean[nearest]))
    result.update({
        "sigma_mv": sigma * 1e3,
        "q": q,
        "opening_mv": result["height_mv"] - 2 * q * sigma * 1e3,
        "noisy_height_mv": height_mv(loud, window),
        "noisy_bit_errors": bit_errors(loud, window),
    })
    return result
