#!/usr/bin/env python3
"""Trim search on the whole channel from a supply ramp, and the bridge residual of the code it finds."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'scripts'))
import measure  # noqa: E402
from bench import DAC_SPAN, LONG_TRANSIENT, QUANTIZER_SPAN, ROOT, environment, includes, parse_points, run_deck  # noqa: E402

START_CODE = 32
RAMP = 100e-9
# the clamp needs this long to bring VP within a few millivolts of VCM at slow_cold
RELEASE = 2.5e-6
# the clock starts shortly before the release, which spares the simulator the idle clocks
CLOCK_START = RELEASE - 100e-9
# CAL_DONE is awaited this long after the release before the run gives up
WAIT = 1.2e-6
EXTRA_FF = 50e-15

# controller outputs that the AC points set, at the level each takes there
HELD = {'RST': 0, 'CAL': 0, 'CRST': 0, 'HOLD': 0, **{f'T{bit}': 1 for bit in range(7)}}


def selectable_controller(folder, vdd):
    """The controller's event model with a selector on every output, so that the AC points can set the
    C_C code, the DAC state and the modes while the transient runs the controller itself."""
    text = (ROOT / 'build' / 'rtl' / 'bb_ctrl_cosim.spice').read_text()
    pattern = re.compile(r'^(A\w+) \[event_out_(\w+)\] \[drive_\2\] (\w+)$', re.M)
    if len(pattern.findall(text)) < 20:
        raise SystemExit('the controller event model has fewer output drivers than expected')

    def selector(match):
        driver, name, model = match.groups()
        bit = re.fullmatch(r'CC(\d)', name)
        level = f'v(code_bit{bit[1]})' if bit else str(HELD.get(name, 0))
        # each output leaves through a kit inverter, so its input is driven to the opposite level
        return '\n'.join([
            f'{driver} [event_out_{name}] [drive_{name}_event] {model}',
            f'Bselect_{name} drive_{name} VSS v=v(select)*{vdd}*(1-{level})+(1-v(select))*v(drive_{name}_event)',
        ])

    path = folder / 'controller_select.spice'
    path.write_text('.global select ' + ' '.join(f'code_bit{bit}' for bit in range(6)) + '\n' + pattern.sub(selector, text))
    return path


def levels(header, netlist, folder, vdd):
    lines = includes(header, netlist, 'events').split('\n')
    cosim = str(ROOT / 'build' / 'rtl' / 'bb_ctrl_cosim.spice')
    return '\n'.join(f'.include "{selectable_controller(folder, vdd)}"' if cosim in line else line for line in lines)


def decks(header, netlist, folder, cs_pf, vdd):
    """The trim search, and the deck of one AC balance point in normal mode with the controller's outputs held.

    Each AC point runs in an ngspice of its own on the same netlist, so that a mismatch sample draws
    the same devices as in the search. Points run one after another in one ngspice restarted the
    controller's co-simulation at each analysis, and about one run in twenty then hung at a point."""
    supplies = {'vdda': ('vdda', vdd), 'vddd': ('vddd', vdd), 'vcm': ('vcm_src', vdd / 2),
                'vrefp': ('vrefp_src', vdd / 2 + DAC_SPAN / 2), 'vrefn': ('vrefn_src', vdd / 2 - DAC_SPAN / 2),
                'vqp': ('vqp_src', vdd / 2 + QUANTIZER_SPAN), 'vqn': ('vqn_src', vdd / 2 - QUANTIZER_SPAN),
                'vcal': ('cal_en_src', vdd)}
    circuit = [
        'trim search',
        levels(header, netlist, folder, vdd),
        *[f'{name} {node} 0 dc 0 pwl(0 0 {RAMP} {value})' + (' ac 1' if name == 'vrefp' else '') for name, (node, value) in supplies.items()],
        'rcm vcm_src vcm 100', 'rrefp vrefp_src vrefp 100', 'rrefn vrefn_src vrefn 100',
        'rqp vqp_src vqp 100', 'rqn vqn_src vqn 100', 'rcal cal_en_src cal_en 1k',
        f'vclk clk_src 0 dc 0 pulse(0 {vdd} {CLOCK_START} 50p 50p 2.45n 5n)', 'rclk clk_src clk 50',
        f'vrst rst_src 0 dc 0 pwl(0 0 {RELEASE} 0 {RELEASE + 0.1e-9} {vdd})', 'rrst rst_src rst_n 1k',
        'vselect select 0 dc 0',
        *[f'vcode{bit} code_bit{bit} 0 dc 0' for bit in range(6)],
        'vin src_in 0 0', 'rin src_in src 1m',
        f'xelement src elem 0 bvd_element cs={cs_pf}p',
        'cpad elem 0 0.1p',
        'ctest elem 0 1e-21',
        'xchannel elem vdda vddd 0 vcm vrefp vrefn vqp vqn clk rst_n cal_en 0 0 0 0 0 0 0 0 0 0 vdda vdda',
        '+ up dn code2 code1 code0 cal_done trim5 trim4 trim3 trim2 trim1 trim0 baker_bridge',
        # Without a shunt on every node the AC points' operating point failed at slow_cold and fell
        # back to a transient one that had not settled, which left C_C without effect on the bridge.
        '.options method=trap reltol=1e-3 rshunt=1e12',
    ]
    search = circuit + [
        LONG_TRANSIENT,
        '.control',
        'set wr_singlescale',
        # ngspice lowers trtol from 7 to 1 wherever XSPICE devices are present, and a step limit of
        # 0.1 ns held the 2.3 us before the clock starts to 23,000 points. With the default 7 and a
        # 2 ns limit a search at typ took 0.6 of the time, with V2 within 1.1 mV at the median edge.
        'set xtrtol=7',
        'save v(rst_n) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xchannel.v2) v(vcm)',
        f'stop when v(cal_done) > {vdd / 2}',
        f'tran 0.1n {RELEASE + WAIT} 0 2n',
        'let finish = time[length(time)-1] + 5n',
        'delete all',
        'stop when time > $&finish',
        'resume',
        'rusage totiter traniter tranpoints',
        'wrdata search.txt v(rst_n) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xchannel.v2) v(vcm)',
        '.endc', '.end',
    ]

    def point(code, extra):
        return '\n'.join(circuit + [
            '.control',
            'save v(xchannel.vt) v(xchannel.vp)',
            # the motional branch is opened for the AC points, so that they see the bridge alone
            *[f'alter {name} dc={value}' for name, (node, value) in supplies.items() if name != 'vcal'],
            'alter vselect dc=1', 'alter rin r=1e12',
            *[f'alter vcode{bit} dc={(code >> bit) & 1}' for bit in range(6)],
            f'alter ctest c={extra + 1e-21}', 'ac lin 1 5meg 5meg',
            'let q = (v(xchannel.vt)-v(xchannel.vp))/v(xchannel.vp)', 'let qr = real(q)', 'let qi = imag(q)',
            f'echo "point {code} {extra} $&qr $&qi" >> points.txt',
            '.endc', '.end',
        ]) + '\n'

    return '\n'.join(search) + '\n', point


def projection(points):
    """The component of a bridge point along the step from code 0 to code 63."""
    step = (points[(63, 0)] - points[(0, 0)]) / 63
    return lambda q: (q * step.conjugate()).real / abs(step) ** 2


def bracket(points, codes):
    along = projection(points)
    signs = [along(points[(code, 0)]) > 0 for code in codes]
    changes = [index for index in range(len(codes) - 1) if signs[index] != signs[index + 1]]
    if len(changes) != 1:
        raise SystemExit(f'the bridge balance is not bracketed once between codes 0 and 63 ({len(changes)} sign changes)')
    return codes[changes[0]], codes[changes[0] + 1]


def crossing(points, codes, extra_codes):
    """Fractional code where VT equals VP at 5 MHz, and the capacitance of one code step there."""
    along = projection(points)
    bracket(points, codes)
    balance = measure.zero_crossing(codes, [along(points[(code, 0)]) for code in codes])
    shifts = [along(points[(code, 0)]) - along(points[(code, EXTRA_FF)]) for code in extra_codes]
    if min(shifts) <= 0:
        raise SystemExit('extra capacitance on ELEM did not move the balance to a higher code')
    unit_ff = EXTRA_FF * 1e15 / np.interp(balance, extra_codes, shifts)
    return balance, unit_ff


def main():
    folder, header, netlist = environment()
    cs_pf = float(os.environ['SIGNOFF_CS_PF'])
    vdd = float(os.environ['SIGNOFF_VDD'])
    # the points go to a file of their own, since ngspice's notes can break into its log lines
    (folder / 'points.txt').unlink(missing_ok=True)
    search, point_deck = decks(header, netlist, folder, cs_pf, vdd)
    run_deck(folder, 'search', search)

    def run_points(points):
        for code, extra in points:
            name = f'point_{code}_{round(extra * 1e15)}'
            if 'Transient op started' in run_deck(folder, name, point_deck(code, extra)):
                raise SystemExit(f'AC point {name} took its operating point from the transient fallback')
        return parse_points((folder / 'points.txt').read_text())

    # a grid of eight codes brackets the balance, then every code of the bracket is simulated
    grid = list(range(0, 64, 8)) + [63]
    coarse = run_points([(code, 0) for code in grid])
    if len(coarse) != len(grid):
        raise SystemExit('the coarse AC balance points printed too few results')
    low, high = bracket(coarse, grid)
    codes = list(range(low, high + 1))
    extra_codes = [low, high]
    run_points([(code, 0) for code in codes if code not in grid] + [(code, EXTRA_FF) for code in extra_codes])

    points = parse_points((folder / 'points.txt').read_text())
    if len(points) != len(set(grid + codes)) + len(extra_codes):
        raise SystemExit('the AC balance points printed too few results')
    balance, unit_ff = crossing(points, codes, extra_codes)

    time, (release, done, *bits, v2, vcm) = measure.read_table(folder / 'search.txt', 10)
    finished = measure.crossings(time, done, vdd / 2)
    if len(finished) == 0:
        raise SystemExit('CAL_DONE did not rise')
    released = measure.crossings(time, release, vdd / 2)[0]
    trim = measure.state_from_bits([bit[-1:] for bit in bits], vdd / 2)[0]

    print(f'balance_code = {balance:.3f}')
    print(f'unit_ff = {unit_ff:.2f}')
    print(f'trim_code = {trim}')
    # the row bounds the residual's size, and the side is printed beside it, heavy ELEM positive
    print(f'residual_ff = {abs(balance - trim) * unit_ff:.1f}')
    print(f'residual_side_ff = {(balance - trim) * unit_ff:.1f}')
    print(f'untrimmed_ff = {(balance - START_CODE) * unit_ff:.1f}')
    print(f'done_ns = {(finished[0] - released) * 1e9:.1f}')
    # V2 is read 1 ns before the release, which falls on a clock edge, so that no comparator kick is read
    before = released - 1e-9
    print(f'v2_release_mv = {(np.interp(before, time, v2) - np.interp(before, time, vcm)) * 1e3:.2f}')


if __name__ == '__main__':
    main()
