#!/usr/bin/env python3
"""Whole channel on transistors: balance the bridge at this corner, then digitise two 5 MHz bursts."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'scripts'))
import measure  # noqa: E402
from bench import (LONG_TRANSIENT, balance, channel_supplies, code_sources, dac_step, environment, includes, run_deck,  # noqa: E402
                   seed_operating_point)

TONE = 5e6
FULL_SCALE_LEVELS = 3.5
CLOCK = 200e6
BAND = (3.125e6, 6.875e6)
RECORD_START = 250e-9
FIRST, SECOND = 50e-9, 1250e-9
SETTLE = 200e-9

# the controller's power comes from this much of the first burst with the controller as kit cells
CONTROLLER_SLICE = (100e-9, 200e-9)


def burst_deck(header, netlist, code, cs_pf, gain_code, stop, controller, full_scale, tone=None):
    """Two bursts from full scale at the highest gain, or with `tone` = (frequency, amplitude) one tone from the same start."""
    scale = 2 ** (3 - gain_code)
    if tone is None:
        # full scale from the first burst, a quarter of it from the second, phase-continuous
        sources = [f'vin1 src mid sin(0 {full_scale * scale} {TONE} {FIRST} 0 0)',
                   f'vin2 mid 0 sin(0 {-0.75 * full_scale * scale} {TONE} {SECOND} 0 0)']
    else:
        sources = [f'vin1 src 0 sin(0 {tone[1] * scale} {tone[0]} {FIRST} 0 0)']
    gain_pins = ['vdda' if gain_code & 2 else '0', 'vdda' if gain_code & 1 else '0']
    body = [
        'channel bursts',
        includes(header, netlist, controller),
        f'.param code={code}',
        *channel_supplies(scale),
        # the clock starts high, so that the capacitor DAC plates are tied to VCM in the operating point
        'vclk clk_src 0 pulse({vdd} 0 2.5n 50p 50p 2.45n 5n)',
        'rclk clk_src clk 50',
        'vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd})',
        'rrst rst_src rst_n 1k',
        *code_sources('cc', 'code', 6),
        *sources,
        f'xelement src elem 0 bvd_element cs={cs_pf}p',
        'cpad elem 0 0.1p',
        'xchannel elem vdda vddd 0 vcm vrefp vrefn vqp vqn clk rst_n 0 cc5 cc4 cc3 cc2 cc1 cc0 0 0 0 0',
        f'+ {" ".join(gain_pins)} up dn code2 code1 code0 cal_done trim5 trim4 trim3 trim2 trim1 trim0 baker_bridge',
        # With the controller as events, gear took 1.4 times the points of trapezoidal steps,
        # whatever trtol was, so the bursts run trapezoidal.
        '.options method=trap reltol=1e-3',
        LONG_TRANSIENT,
        f'.tran 0.1n {stop} 0 0.1n',
        '.control',
        'set wr_singlescale',
        # ngspice lowers trtol from 7 to 1 wherever XSPICE devices are present. The default 7 took
        # 0.43 of the time on a 90-clock slice at typ, with 8 clocks a level apart out of 89.
        'set xtrtol=7',
        'save v(clk) v(code2) v(code1) v(code0) i(vdda) i(vddd) i(vcm) i(vrefp) i(vrefn) i(vqp) i(vqn)',
        'save v(vdda) v(vddd) v(vcm_src) v(vrefp_src) v(vrefn_src) v(vqp_src) v(vqn_src)',
        'run',
        'rusage trantime totiter traniter tranpoints',
        'wrdata state.txt v(clk) v(code2) v(code1) v(code0)',
        'wrdata power.txt v(vdda) i(vdda) v(vddd) i(vddd) v(vcm_src) i(vcm) v(vrefp_src) i(vrefp) v(vrefn_src) i(vrefn) v(vqp_src) i(vqp) v(vqn_src) i(vqn)',
        '.endc',
        '.end',
    ]
    return '\n'.join(body) + '\n'


def full_scale_at(folder, code):
    """Full scale at V_IN with C_C at `code`, from the balance search's AC points.

    A level at VP is one at V_IN, because ELEM follows VP. The level falls as C_C grows and moves
    with the capacitor corner, so a fixed amplitude overdrove the loop wherever the level was small."""
    return FULL_SCALE_LEVELS * dac_step(folder, code)


def tracking_state(folder, vdd):
    """The sampling instants and the tracking state at each clock of a run's state.txt."""
    time, (clock, *bits) = measure.read_table(folder / 'state.txt', 4)
    instants, sampled = measure.sample_on_edges(time, clock, bits, vdd / 2, 4e-9)
    return instants, measure.state_from_bits(sampled, vdd / 2)


def supply_power(folder, start, stop):
    time, columns = measure.read_table(folder / 'power.txt', 14)
    return measure.average_power(time, columns[0::2], columns[1::2], start, stop)


def record(folder, header, netlist, code, cs_pf, gain_code, vdd, cycles, level_db, full_scale):
    """A long record of one coherent tone near 5 MHz, and its SNDR in band."""
    periods = round(TONE * cycles / CLOCK)
    frequency = periods * CLOCK / cycles
    stop = RECORD_START + cycles / CLOCK
    amplitude = full_scale * 10 ** (level_db / 20)
    run_deck(folder, 'record', burst_deck(header, netlist, code, cs_pf, gain_code, stop, 'events', full_scale, (frequency, amplitude)))
    instants, state = tracking_state(folder, vdd)
    state = state[instants > RECORD_START][-cycles:]
    if len(state) != cycles:
        raise SystemExit(f'the record holds {len(state)} clocks, not {cycles}')
    print(f'tone_mhz = {frequency / 1e6:.4f}')
    print(f'sndr_db = {measure.sndr_db(state, CLOCK, frequency, BAND):.2f}')
    print(f'rail_share = {np.mean((state == 0) | (state == 7)):.3f}')


def main():
    folder, header, netlist = environment()
    vdd = float(os.environ['SIGNOFF_VDD'])
    cs_pf = float(os.environ.get('SIGNOFF_CS_PF', '1.6'))
    gain_code = int(float(os.environ.get('SIGNOFF_GAIN_CODE', '3')))
    stop = float(os.environ.get('CHANNEL_STOP', '2.45e-6'))

    crossing, unit_ff = balance(folder, header, netlist, cs_pf)
    code = int(np.floor(crossing))
    print(f'balance_code = {code}')
    print(f'bridge_residual_ff = {(crossing - code) * unit_ff:.2f}')

    full_scale = full_scale_at(folder, code)
    print(f'dac_level_mv = {full_scale / FULL_SCALE_LEVELS * 1e3:.3f}')
    print(f'full_scale_mv = {full_scale * 1e3:.2f}')

    # a long SNDR record in place of the bursts, which no row of the sign-off asks for
    if 'CHANNEL_RECORD' in os.environ:
        record(folder, header, netlist, code, cs_pf, gain_code, vdd, int(os.environ['CHANNEL_RECORD']),
               float(os.environ.get('SIGNOFF_LEVEL_DB', '0')), full_scale)
        return

    log = run_deck(folder, 'bursts', burst_deck(header, netlist, code, cs_pf, gain_code, stop, 'events', full_scale))
    seconds = re.search(r'^Transient analysis time = ([\d.]+)', log, re.M)
    if seconds:
        print(f'core_minutes_per_us = {float(seconds.group(1)) / 60 / (stop * 1e6):.2f}')
    instants, state = tracking_state(folder, vdd)
    full = measure.tone(instants, state, TONE, FIRST + SETTLE, SECOND)
    reduced = measure.tone(instants, state, TONE, SECOND + SETTLE, stop)
    print(f'tone_full_levels = {full:.4f}')
    print(f'tone_reduced_levels = {reduced:.4f}')
    print(f'track_error_db = {measure.track_error_db(full, reduced, 20 * np.log10(4)):.3f}')
    settled = instants >= FIRST + SETTLE
    print(f'rail_share = {np.mean((state[settled] == 0) | (state[settled] == 7)):.3f}')

    # The power figure belongs to the channel at its nominal point at typ only, because the
    # controller's slice is run there alone. At slow_cold the kit-cell slice took longer than
    # the whole burst.
    if cs_pf != 1.6 or gain_code != 3 or os.environ.get('SIGNOFF_CORNER') != 'typ':
        return
    analog, events_logic, *references_used = supply_power(folder, 100e-9, stop)
    slice_folder = folder / 'controller_slice'
    slice_folder.mkdir(exist_ok=True)
    slice_deck = burst_deck(header, netlist, code, cs_pf, gain_code, CONTROLLER_SLICE[1], 'cells', full_scale)
    run_deck(slice_folder, 'slice', seed_operating_point(slice_folder, 'slice', slice_deck))
    controller = supply_power(slice_folder, *CONTROLLER_SLICE)[1]
    print(f'power_mw = {(analog + controller + sum(references_used)) * 1e3:.4f}')
    print(f'ctrl_mw = {controller * 1e3:.4f}')
    print(f'analog_mw = {analog * 1e3:.4f}')
    print(f'reference_mw = {sum(references_used) * 1e3:.4f}')
    print(f'boundary_mw = {events_logic * 1e3:.4f}')


if __name__ == '__main__':
    main()
