import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'scripts'))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / 'cases'


def test_tone_known_amplitude():
    instants = np.arange(400) / 200e6
    samples = 2.5 * np.sin(2 * math.pi * 5e6 * instants + 0.3) + 1.0
    assert measure.tone(instants, samples, 5e6, 0, 2e-6) == pytest.approx(2.5, rel=1e-3)


def test_tone_ignores_other_frequency():
    instants = np.arange(400) / 200e6
    samples = np.sin(2 * math.pi * 5e6 * instants) + 3 * np.sin(2 * math.pi * 10e6 * instants)
    assert measure.tone(instants, samples, 5e6, 0, 2e-6) == pytest.approx(1.0, rel=1e-3)


def test_tone_needs_a_period():
    instants = np.arange(400) / 200e6
    with pytest.raises(ValueError):
        measure.tone(instants, np.ones(400), 5e6, 0, 0.1e-6)


def test_track_error_both_orders():
    assert measure.track_error_db(4.0, 1.0, 20 * math.log10(4)) == pytest.approx(0, abs=1e-9)
    assert measure.track_error_db(1.0, 4.0, 20 * math.log10(4)) == pytest.approx(40 * math.log10(4))
    assert measure.track_error_db(2.0, 1.0, 20 * math.log10(4)) == pytest.approx(20 * math.log10(2))


def test_track_error_rejects_zero():
    with pytest.raises(ValueError):
        measure.track_error_db(1.0, 0.0, 12)


def test_state_bit_order():
    bits = [np.array([1.2, 0.0]), np.array([0.0, 0.0]), np.array([1.2, 1.2])]
    assert list(measure.state_from_bits(bits, 0.6)) == [5, 1]


def test_sample_on_rising_edges():
    time = np.arange(0, 20e-9, 10e-12)
    clock = np.where((time % 5e-9) < 2.5e-9, 0.0, 1.2)
    # the value changes half a period after each rising edge, so a sample 1 ns after the edge sees the old value
    value = np.floor((time - 5e-9) / 5e-9)
    instants, (sampled,) = measure.sample_on_edges(time, clock, [value], 0.6, 1e-9)
    assert np.allclose(instants, [3.5e-9, 8.5e-9, 13.5e-9, 18.5e-9], atol=2e-11)
    assert list(sampled) == [-1, 0, 1, 2]


def test_average_power_sign():
    time = np.linspace(0, 1e-6, 101)
    volts = np.full(101, 1.2)
    drawn = np.full(101, -1e-3)
    assert measure.average_power(time, [volts], [drawn], 0, 1e-6)[0] == pytest.approx(1.2e-3)
    assert measure.average_power(time, [volts], [-drawn], 0, 1e-6)[0] == pytest.approx(-1.2e-3)


def test_zero_crossing_both_orders():
    assert measure.zero_crossing([0, 1, 2, 3], [3, 1, -1, -3]) == pytest.approx(1.5)
    assert measure.zero_crossing([3, 2, 1, 0], [-3, -1, 1, 3]) == pytest.approx(1.5)
    assert measure.zero_crossing([0, 1, 2, 3], [-2, -1, 1, 5]) == pytest.approx(1.5)


def test_zero_crossing_needs_one_change():
    with pytest.raises(ValueError):
        measure.zero_crossing([0, 1, 2], [1, 2, 3])
    with pytest.raises(ValueError):
        measure.zero_crossing([0, 1, 2, 3], [1, -1, 1, -1])


def test_read_table_good():
    time, (first, second) = measure.read_table(CASES / 'wrdata_good.txt', 2)
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(second) == [3.0, 4.0, 5.0]


@pytest.mark.parametrize('name', ['wrdata_garbled.txt', 'wrdata_short_row.txt', 'wrdata_missing.txt', 'wrdata_nan.txt'])
def test_read_table_bad(name):
    with pytest.raises(ValueError):
        measure.read_table(CASES / name, 2)


def test_read_table_time_must_rise(tmp_path):
    path = tmp_path / 'backwards.txt'
    path.write_text('0 1.0 3.0\n2e-9 1.1 4.0\n1e-9 1.2 5.0\n')
    with pytest.raises(ValueError):
        measure.read_table(path, 2)


def clocks(decision_at, register_at, decisions, registered):
    """Waveforms over len(decisions) clocks of 5 ns: a comparator edge `decision_at` after each rising
    CLK edge, the register edge `register_at` after it, and UP and DN as registered."""
    step = 5e-12
    time = np.arange(0, 5e-9 * (len(decisions) + 1), step)
    phase = time % 5e-9
    cycle = np.minimum((time // 5e-9).astype(int), len(decisions) - 1)
    clock = np.where(phase < 2.5e-9, 1.2, 0.0)
    register = np.where((phase >= register_at) & (phase < register_at + 2.5e-9), 1.2, 0.0)
    waves = []
    for table in (decisions, registered):
        for index in (0, 1):
            level = np.array([entry[index] for entry in table], dtype=float)[cycle]
            previous = np.array([0] + [entry[index] for entry in table][:-1], dtype=float)[cycle]
            waves.append(1.2 * np.where(phase >= (decision_at if table is decisions else register_at), level, previous))
    high, low, up, down = waves
    state = np.full(len(time), 3)
    # the first clock edge is at 0, which no crossing marks, so the record starts half a clock in
    start = time >= 2.6e-9
    return [wave[start] for wave in (time, clock, high, low, up, down, register, state)]


def test_decision_timing_margin_and_matches():
    decisions = [(1, 0), (0, 1), (1, 0), (0, 0), (0, 1)]
    waves = clocks(0.5e-9, 1.5e-9, decisions, decisions)
    mismatches, margin = measure.decision_timing(*waves, 0.6, 0.4e-9)
    assert mismatches == 0
    assert margin == pytest.approx(0.6e-9, abs=2e-11)


def test_decision_timing_counts_late_register():
    decisions = [(1, 0), (0, 1), (1, 0), (0, 0), (0, 1)]
    registered = [(0, 0), (1, 0), (0, 1), (1, 0), (0, 0)]
    waves = clocks(1.2e-9, 1.0e-9, decisions, registered)
    mismatches, margin = measure.decision_timing(*waves, 0.6, 0.1e-9)
    assert mismatches >= 3
    assert margin == pytest.approx(-0.3e-9, abs=2e-11)


def test_decision_timing_needs_register_edges():
    decisions = [(1, 0), (0, 1), (1, 0)]
    time, clock, high, low, up, down, register, state = clocks(0.5e-9, 1.5e-9, decisions, decisions)
    with pytest.raises(ValueError):
        measure.decision_timing(time, clock, high, low, up, down, np.zeros_like(time), state, 0.6, 0.4e-9)


def test_decision_timing_no_step_at_a_rail():
    decisions = [(0, 1), (0, 1), (1, 0), (1, 0)]
    registered = [(0, 0), (0, 0), (1, 0), (0, 0)]
    time, clock, high, low, up, down, register, state = clocks(0.5e-9, 1.5e-9, decisions, registered)
    cycle = (time // 5e-9).astype(int)
    state = np.select([cycle <= 1, cycle == 2], [0, 0], 7)
    mismatches, _ = measure.decision_timing(time, clock, high, low, up, down, register, state, 0.6, 0.4e-9)
    assert mismatches == 0
    mismatches, _ = measure.decision_timing(time, clock, high, low, up, down, register, np.full(len(time), 3), 0.6, 0.4e-9)
    assert mismatches == 2


def test_sndr_known_noise():
    rate, count = 200e6, 65536
    generator = np.random.default_rng(7)
    tone = 1601 * rate / count
    instants = np.arange(count) / rate
    amplitude = 1.0
    # white noise of this sigma puts 40 dB SNR into the whole Nyquist band, and a band of
    # 3.75 MHz holds 3.75 % of it, so the SNDR there is 40 + 14.26 dB
    sigma = amplitude / math.sqrt(2) / 100
    samples = amplitude * np.sin(2 * math.pi * tone * instants) + generator.normal(0, sigma, count)
    assert measure.sndr_db(samples, rate, tone, (3.125e6, 6.875e6)) == pytest.approx(54.26, abs=0.5)


def test_sndr_falls_with_a_larger_noise():
    rate, count = 200e6, 4096
    noise = np.random.default_rng(3).normal(0, 0.01, count)
    tone = 97 * rate / count
    instants = np.arange(count) / rate
    quiet = np.sin(2 * math.pi * tone * instants) + noise
    loud = np.sin(2 * math.pi * tone * instants) + 2 * noise
    assert measure.sndr_db(quiet, rate, tone, (3.125e6, 6.875e6)) - measure.sndr_db(loud, rate, tone, (3.125e6, 6.875e6)) == pytest.approx(6.02, abs=0.05)


def test_sndr_rejects_tone_out_of_band():
    samples = np.sin(2 * math.pi * 0.1 * np.arange(1024))
    with pytest.raises(ValueError):
        measure.sndr_db(samples, 200e6, 20e6, (3.125e6, 6.875e6))
