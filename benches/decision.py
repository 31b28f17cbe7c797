#!/usr/bin/env python3
"""Forty clocks of a full-scale burst with the controller as kit cells: does the register take every decision?"""
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'scripts'))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from bench import ROOT, balance, environment, run_deck, seed_operating_point  # noqa: E402
from channel import burst_deck, full_scale_at  # noqa: E402

START, STOP = 60e-9, 260e-9


def main():
    folder, header, netlist = environment()
    vdd = float(os.environ['SIGNOFF_VDD'])
    liberty = {'tt': 'typ', 'ss': 'slow', 'ff': 'fast'}[os.environ['SIGNOFF_PROCESS']]
    logic_and_setup = json.loads((ROOT / 'build' / 'rtl' / 'bb_ctrl_timing.json').read_text())[liberty]['input_ns'] * 1e-9

    crossing, _ = balance(folder, header, netlist, 1.6)
    code = int(np.floor(crossing))
    deck = burst_deck(header, netlist, code, 1.6, 3, STOP, 'cells', full_scale_at(folder, code))
    deck = deck.replace('save v(clk)', 'save v(xchannel.hi) v(xchannel.lo) v(up) v(dn) v(xchannel.xctrl.clk_register) v(clk)')
    deck = deck.replace('wrdata state.txt', 'wrdata decision.txt v(xchannel.hi) v(xchannel.lo) v(up) v(dn) v(xchannel.xctrl.clk_register)\nwrdata state.txt')
    run_deck(folder, 'decision', seed_operating_point(folder, 'decision', deck))

    time, (clock, *bits) = measure.read_table(folder / 'state.txt', 4)
    state = measure.state_from_bits(bits, vdd / 2)
    decision_time, columns = measure.read_table(folder / 'decision.txt', 5)
    if len(decision_time) != len(time) or np.any(decision_time != time):
        raise SystemExit('the decision and state records have different time points')
    window = (time >= START) & (time <= STOP)
    mismatches, margin = measure.decision_timing(time[window], clock[window], *[column[window] for column in columns],
                                                 state[window], vdd / 2, logic_and_setup)
    print(f'late_decisions = {mismatches}')
    print(f'margin_ns = {margin * 1e9:.4f}')


if __name__ == '__main__':
    main()
