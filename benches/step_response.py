#!/usr/bin/env python3
"""One-level DAC step into the balanced bridge with V_IN = 0: the sign and size of the direct path at V2."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'scripts'))
import measure  # noqa: E402
from bench import FRONT_END, balance, channel_supplies, code_sources, environment, includes, run_deck  # noqa: E402

DQ = 0.072
EDGE = 40e-9


def deck(header, netlist, code):
    front_end = [line for line in FRONT_END if not line.startswith('cload')]
    lines = [
        'dac step response',
        includes(header, netlist, 'events'),
        f'.param code={code}',
        *channel_supplies(),
        *front_end,

        # the clock starts high and rises every 5 ns from 5 ns, reset is released at 2 ns
        'vclk clk_src 0 pulse({vdd} 0 2.5n 50p 50p 2.45n 5n)',
        'rclk clk_src clk 50',
        'vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})',
        'rrst rst_src rst_n 1k',

        # The controller takes one forced HI, 0.3 ns after the edge at EDGE as a comparator
        # would give it, and so steps y from its reset state 3 to 4.
        f'vhi hi_src 0 pwl(0 0 {EDGE + 0.3e-9} 0 {EDGE + 0.35e-9} {{vdd}} {EDGE + 5.3e-9} {{vdd}} {EDGE + 5.35e-9} 0)',
        'rhi hi_src hi 1k',
        'vlo lo 0 0',
        *code_sources('ccpin', 'code', 6),
        'xctrl clk rst_n hi lo 0 ccpin5 ccpin4 ccpin3 ccpin2 ccpin1 ccpin0',
        '+ t6 t5 t4 t3 t2 t1 t0 code2 code1 code0 up dn cc5 cc4 cc3 cc2 cc1 cc0 rst cal crst hold cal_done',
        '+ trim5 trim4 trim3 trim2 trim1 trim0 vddd 0 bb_ctrl',

        # The bridge starts from its operating point with its reset clamp off, so that the
        # half-unit step at the clamp's release does not ring into the measurement. It takes the
        # code from the pins, which the controller passes on outside calibration, because the event
        # model holds its outputs at 0 through the operating point, and a C_FB part that the code
        # connects afterwards would kick VP, which the unclamped bridge keeps for microseconds.
        'xbridge vdda 0 vcm vrefp vrefn t6 t5 t4 t3 t2 t1 t0 elem vp ccpin5 ccpin4 ccpin3 ccpin2 ccpin1 ccpin0 0 0 0 0 0 bb_bridge',
        'xquant vdda vddd 0 v2 vcm vqp vqn clk rst cal hold code2 code1 code0 quant_hi quant_lo bb_quantizer',
        'vin src 0 0',
        'xelement src elem 0 bvd_element cs=1.6p',
        'cpad elem 0 0.1p',

        # estimated wire loads as in the channel
        'cw_v2 v2 0 15f',
        'cw_quant_hi quant_hi 0 5f',
        'cw_quant_lo quant_lo 0 5f',
        *[f'cw_t{bit} t{bit} 0 8f' for bit in range(7)],
        *[f'cw_code{bit} code{bit} 0 10f' for bit in range(3)],
        *[f'cw_cc{bit} cc{bit} 0 5f' for bit in range(6)],
        'cw_rst rst 0 10f',

        # The controller runs as events, as in the channel bursts, which cut the slow_cold run
        # from over 30 minutes with the kit-cell controller.
        '.options method=trap reltol=1e-4',
        f'.tran 20p {EDGE + 35e-9} 0 50p',
        '.control',
        'set wr_singlescale',
        'save v(v2) v(vcm) v(t2) v(t3) v(rst)',
        'run',
        'wrdata step.txt v(v2) v(vcm) v(t2) v(t3) v(rst)',
        '.endc',
        '.end',
    ]
    return '\n'.join(lines) + '\n'


def main():
    folder, header, netlist = environment()
    crossing, _ = balance(folder, header, netlist, 1.6)
    run_deck(folder, 'step', deck(header, netlist, int(np.floor(crossing))))
    time, (v2, vcm, t2, t3, reset) = measure.read_table(folder / 'step.txt', 5)

    # the controller must be out of reset with y = 3 before the edge, and at y = 4 after it
    half = 0.5 * np.max(t2)
    if np.interp(EDGE, time, reset) > half or np.interp(EDGE, time, t2) < half or np.interp(EDGE, time, t3) > half:
        raise SystemExit('the controller was not tracking at y = 3 when the forced HI came')
    if np.interp(EDGE + 5e-9, time, t3) < half:
        raise SystemExit('the forced HI did not step y to 4')
    rise = time[np.argmax((time > EDGE) & (t3 > half))]
    print(f'dac_delay_ns = {(rise - EDGE) * 1e9:.3f}')

    before = np.interp(EDGE, time, v2)
    for name, delay in (('first', 5e-9), ('second', 10e-9), ('late', 30e-9)):
        drop = before - np.interp(EDGE + delay, time, v2)
        print(f'drop_{name}_mv = {drop * 1e3:.2f}')
        print(f'direct_{name}_levels = {drop / DQ:.3f}')


if __name__ == '__main__':
    main()
