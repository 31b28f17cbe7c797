#!/usr/bin/env python3
"""The whole channel on transistors and the model over the same clock cycles, and the difference of their 5 MHz tones."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / 'scripts'), str(ROOT / 'benches'), str(ROOT / 'model')]
import channel_model  # noqa: E402
import measure  # noqa: E402
from bench import environment, run_deck  # noqa: E402
from channel import BAND, CLOCK, FIRST, FULL_SCALE_LEVELS, RECORD_START, SETTLE, TONE, burst_deck, tracking_state  # noqa: E402
from model import extract  # noqa: E402

# one full-scale tone from FIRST, compared after the element has rung up
STOP = 1.25e-6
CS_PF = 1.6
GAIN_CODE = 3


def transistor_state(folder, header, netlist, code, full_scale, vdd):
    run_deck(folder, 'tone', burst_deck(header, netlist, code, CS_PF, GAIN_CODE, STOP, 'events', full_scale, (TONE, full_scale)))
    return tracking_state(folder, vdd)


def printed(log, name):
    for line in log.read_text().splitlines():
        if line.startswith(f'{name} = '):
            return float(line.split('=')[1])
    raise SystemExit(f'{log} gives no {name}')


def compare_record(folder, record, parameters, vdd):
    """The in-band noise of a long transistor record of the channel bench against the model's over
    the same clocks, with the model's device noise off as the transient has none."""
    frequency = printed(record / 'command.log', 'tone_mhz') * 1e6
    amplitude = printed(record / 'command.log', 'full_scale_mv') * 1e-3
    instants, state = tracking_state(record, vdd)
    state = state[instants > RECORD_START]
    cycles = len(state)

    executable = channel_model.build(folder / 'verilated')
    results = {}
    for name, noise in (('transistors', None), ('model', False), ('model_noise', True)):
        if noise is not None:
            model_instants, model_state, _ = channel_model.run(executable, parameters, (frequency, amplitude, 0.0, FIRST),
                                                               int(round(RECORD_START * CLOCK)) + cycles, noise=noise,
                                                               record=folder / f'{name}_record.txt')
            record_state = model_state[model_instants > RECORD_START][-cycles:]
        else:
            record_state = state
        signal, noise_power = measure.band_powers(record_state, CLOCK, frequency, BAND)
        results[name] = (10 * np.log10(noise_power), 10 * np.log10(signal / noise_power))
        print(f'noise_{name}_db = {results[name][0]:.2f}')
        print(f'sndr_{name}_db = {results[name][1]:.2f}')
    print(f'record_clocks = {cycles}')
    print(f'noise_difference_db = {results["model"][0] - results["transistors"][0]:.2f}')


def main():
    folder, header, netlist = environment()
    vdd = float(os.environ['SIGNOFF_VDD'])

    code, parameters, _, _ = extract(folder / 'model', header, netlist, CS_PF, GAIN_CODE)
    if 'AGREEMENT_RECORD' in os.environ:
        compare_record(folder, Path(os.environ['AGREEMENT_RECORD']).resolve(), parameters, vdd)
        return
    full_scale = FULL_SCALE_LEVELS * parameters['level_step']
    print(f'balance_code = {code}')
    print(f'full_scale_mv = {full_scale * 1e3:.3f}')

    instants, state = transistor_state(folder, header, netlist, code, full_scale, vdd)

    # the transient has no device noise, so neither has the model here
    executable = channel_model.build(folder / 'verilated')
    cycles = int(round(STOP * CLOCK))
    model_instants, model_state, _ = channel_model.run(executable, parameters, (TONE, full_scale, 0.0, FIRST), cycles,
                                                       noise=False, record=folder / 'model_record.txt')

    transistors = measure.tone(instants, state, TONE, FIRST + SETTLE, STOP)
    model = measure.tone(model_instants, model_state, TONE, FIRST + SETTLE, STOP)
    print(f'tone_transistor_levels = {transistors:.4f}')
    print(f'tone_model_levels = {model:.4f}')
    print(f'tone_diff_db = {abs(20 * np.log10(model / transistors)):.3f}')
    print(f'tone_ratio_db = {20 * np.log10(model / transistors):.3f}')
    clocks = (instants >= FIRST + SETTLE) & (instants < STOP)
    model_clocks = (model_instants >= FIRST + SETTLE) & (model_instants < STOP)
    print(f'rail_share_transistor = {np.mean((state[clocks] == 0) | (state[clocks] == 7)):.3f}')
    print(f'rail_share_model = {np.mean((model_state[model_clocks] == 0) | (model_state[model_clocks] == 7)):.3f}')


if __name__ == '__main__':
    main()
