"""Measurements on simulated waveforms, shared by the command benches."""
import math

import numpy as np


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale: time, then one column for each of `columns` vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f'{path}: {error}') from None
    if data.shape[0] < 2 or data.shape[1] != 1 + columns:
        raise ValueError(f'{path}: expected {1 + columns} columns, found {data.shape[1]} in {data.shape[0]} rows')
    if not np.all(np.isfinite(data)):
        raise ValueError(f'{path}: holds values that are not numbers')
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f'{path}: time does not increase')
    return time, [data[:, index + 1] for index in range(columns)]


def sample_on_edges(time, clock, values, threshold, delay):
    """Values at `delay` after each rising edge of the clock."""
    above = clock > threshold
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    if len(edges) < 2:
        raise ValueError('the clock has fewer than two rising edges')
    crossing = time[edges] + (threshold - clock[edges]) * (time[edges + 1] - time[edges]) / (clock[edges + 1] - clock[edges])
    instants = crossing + delay
    instants = instants[instants <= time[-1]]
    return instants, [np.interp(instants, time, value) for value in values]


def state_from_bits(bits, threshold):
    """The binary state whose bits, most significant first, are given as voltages."""
    state = np.zeros(len(bits[0]), dtype=int)
    for bit in bits:
        state = 2 * state + (np.asarray(bit) > threshold)
    return state


def tone(instants, samples, frequency, start, stop):
    """Amplitude of the tone at `frequency` in samples taken between `start` and `stop`, over whole periods."""
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise ValueError('the window holds less than one period of the tone')
    stop = start + periods / frequency
    inside = (instants >= start) & (instants < stop)
    if inside.sum() < 8:
        raise ValueError('the window holds fewer than eight samples')
    times = instants[inside]
    values = np.asarray(samples, dtype=float)[inside]
    values = values - values.mean()
    phase = 2 * math.pi * frequency * times
    return 2 * abs(np.sum(values * np.exp(-1j * phase))) / len(values)


def track_error_db(full, reduced, step_db):
    """How far the ratio of two tone amplitudes lies from the ratio of the inputs that made them."""
    if full <= 0 or reduced <= 0:
        raise ValueError('a tone amplitude is not positive')
    return abs(20 * math.log10(full / reduced) - step_db)


def average_power(time, volts, currents, start, stop):
    """Mean power drawn from each source between `start` and `stop`; ngspice currents flow into the positive node."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError('the power window holds fewer than two points')
    span = time[inside][-1] - time[inside][0]
    return [-np.trapezoid(voltage[inside] * current[inside], time[inside]) / span for voltage, current in zip(volts, currents)]


def zero_crossing(codes, values):
    """The fractional code where a quantity that falls or rises with code crosses zero, from its sign change."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(codes)
    codes, values = codes[order], values[order]
    signs = np.sign(values)
    change = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    if len(change) != 1:
        raise ValueError(f'expected one sign change, found {len(change)}')
    k = change[0]
    return codes[k] + values[k] / (values[k] - values[k + 1]) * (codes[k + 1] - codes[k])


def crossings(time, signal, threshold, falling=False):
    """Times at which the signal rises (or also falls) through the threshold, interpolated."""
    above = np.asarray(signal) > threshold
    index = np.nonzero(above[:-1] != above[1:] if falling else ~above[:-1] & above[1:])[0]
    return time[index] + (threshold - signal[index]) * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def decision_timing(time, clock, high, low, up, down, register, state, threshold, logic_and_setup):
    """Clocks whose registered step differs from the comparators' decision, and the worst margin.

    Each clock runs from one rising CLK edge to the next. The decision is read from the comparator
    outputs just before the next edge, the registered step from UP and DN there too; a decision
    towards a rail that the state already holds is no step. The margin of
    a clock is its register edge less the latest comparator edge, rising or falling, of that clock and less the logic
    and setup time; clocks with no comparator edge have none."""
    edges = crossings(time, clock, threshold)
    if len(edges) < 3:
        raise ValueError('fewer than three clock edges')
    register_edges = crossings(time, register, threshold)
    decision_edges = np.concatenate([crossings(time, high, threshold, True), crossings(time, low, threshold, True)])
    mismatches = 0
    margins = []
    for start, stop in zip(edges[:-1], edges[1:]):
        read = stop - 0.1 * (stop - start)
        hi, lo, stepped_up, stepped_down = (np.interp(read, time, signal) > threshold for signal in (high, low, up, down))
        level = state[np.searchsorted(time, start + 0.1 * (stop - start))]
        if (hi and not lo and level < 7, lo and not hi and level > 0) != (stepped_up, stepped_down):
            mismatches += 1
        inside = register_edges[(register_edges > start) & (register_edges < stop)]
        if len(inside) != 1:
            raise ValueError(f'the clock at {start * 1e9:.2f} ns has {len(inside)} register edges')
        decided = decision_edges[(decision_edges > start) & (decision_edges < stop)]
        if len(decided):
            margins.append(inside[0] - decided.max() - logic_and_setup)
    if not margins:
        raise ValueError('no comparator decided in the record')
    return mismatches, min(margins)


def band_powers(samples, rate, tone, band, tone_bins=3):
    """Tone and in-band noise powers of a record, with a four-term Blackman-Harris window.

    The tone's power is summed over `tone_bins` bins either side of its bin, and everything
    else in the band is noise and distortion. Both are scaled so that a sine of amplitude A
    reads A squared over two."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 64:
        raise ValueError('the record holds fewer than 64 samples')
    index = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * index / count) + 0.14128 * np.cos(4 * np.pi * index / count)
              - 0.01168 * np.cos(6 * np.pi * index / count))
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2 * 2 / (count * (window ** 2).sum())
    frequencies = np.arange(len(power)) * rate / count
    centre = int(round(tone * count / rate))
    if not band[0] < frequencies[centre] < band[1]:
        raise ValueError('the tone lies outside the band')
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    signal = np.zeros(len(power), dtype=bool)
    signal[max(centre - tone_bins, 0):centre + tone_bins + 1] = True
    noise = power[inside & ~signal].sum()
    if noise <= 0:
        raise ValueError('the band holds no noise')
    return power[signal].sum(), noise


def sndr_db(samples, rate, tone, band, tone_bins=3):
    """SNDR of a record in a band (see band_powers)."""
    signal, noise = band_powers(samples, rate, tone, band, tone_bins)
    return 10 * np.log10(signal / noise)
