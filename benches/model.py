#!/usr/bin/env python3
"""Parameters of the channel's real-number model from block simulations at this corner, and its SNDR records."""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'scripts'))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'model'))
import channel_model  # noqa: E402
import measure  # noqa: E402
from bench import FRONT_END, ROOT, balance, code_sources, dac_step, environment, includes, references, run_deck  # noqa: E402
from channel import BAND, CLOCK, FIRST, FULL_SCALE_LEVELS, TONE  # noqa: E402

RECORD_CYCLES = 65536
SETTLE_CYCLES = 200
BOLTZMANN = 1.380649e-23


def element():
    """R_m, L_m and C_m of the benches' BVD element."""
    text = (ROOT / 'benches' / 'bvd_element.spice').read_text()
    values = {}
    for name in ('rm', 'lm', 'cm'):
        match = re.search(rf'^{name}\s+\S+\s+\S+\s+([\d.]+)([a-z]*)', text, re.M | re.I)
        if not match:
            raise SystemExit(f'the element model has no {name}')
        values[name] = float(match.group(1)) * {'': 1, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'p': 1e-12, 'f': 1e-15}[match.group(2).lower()]
    return values['rm'], values['lm'], values['cm']


def numbers(output, names):
    found = {}
    for name in names:
        match = re.search(rf'^\s*{name}\s*=\s*(\S+)', output, re.M)
        if not match:
            raise SystemExit(f'the deck printed no {name}')
        found[name] = float(match.group(1))
    return found


def table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f'{path}: {error}')
    if data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise SystemExit(f'{path}: expected {columns} columns of numbers')
    return data


def tia_deck(header, netlist, code, cs_pf, frequencies):
    """The front end with the bridge at `code` and the element as C_S alone: follow of VP, transimpedance and noise."""
    body = [
        'tia follow and transimpedance',
        includes(header, netlist),
        f'.param code={code}',
        'vdda vdda 0 {vdd}',
        *references(' ac 1'),
        *FRONT_END,
        'xbridge vdda 0 vcm vrefp vrefn vdda vdda vdda vdda vdda vdda vdda elem vp cc5 cc4 cc3 cc2 cc1 cc0 0 0 0 0 0 bb_bridge',
        *code_sources('cc', 'code', 6),
        f'cs elem 0 {cs_pf}p',
        'cpad elem 0 0.1p',
        # the motional branch floats for the AC runs and is grounded, noiseless, for the noise run
        'xmotion motion elem 0 bvd_element cs=1e-21 noisy=0',
        'rmotion motion 0 1e15',
        'iinject 0 elem dc 0 ac 0',
        '.control',
        'set wr_singlescale',
        f'ac dec {frequencies[0]} {frequencies[1]} {frequencies[2]}',
        'let follow = v(vt)/v(vp)',
        'let follow_real = real(follow)',
        'let follow_imag = imag(follow)',
        'let vp_real = real(v(vp))',
        'let vp_imag = imag(v(vp))',
        'let hertz = real(frequency)',
        'wrdata follow.txt hertz follow_real follow_imag vp_real vp_imag',
        'destroy all',
        'alter vrefp acmag=0',
        'alter iinject acmag=1',
        f'ac dec {frequencies[0]} {frequencies[1]} {frequencies[2]}',
        'let transimpedance = -v(vt)',
        'let impedance_real = real(transimpedance)',
        'let impedance_imag = imag(transimpedance)',
        'let hertz = real(frequency)',
        'wrdata transimpedance.txt hertz impedance_real impedance_imag',
        'destroy all',
        'alter rmotion r=1e-3',
        'ac lin 1 5meg 5meg',
        'let tia_gain = mag(v(vt))',
        'echo "tia_gain = $&tia_gain"',
        # .noise sees no clocked-circuit noise, so this density is an estimate
        'noise v(vt) iinject lin 1 5meg 5meg',
        'setplot noise1',
        'let tia_output_noise = onoise_spectrum',
        'echo "tia_output_noise = $&tia_output_noise"',
        '.endc',
        '.end',
    ]
    return '\n'.join(body) + '\n'


def tia(folder, header, netlist, code, cs_pf, residual):
    """The TIA's follow of VP and its transimpedance, fitted, and the time constant of VP's bias path.

    VT - VCM = H(s) (VP - VCM) - Z(s) i_in, and the residual sends -residual dVP/dt into i_in, so the
    follow measured at the trimmed code is H(s) + s residual Z(s)."""
    output = run_deck(folder, 'tia', tia_deck(header, netlist, code, cs_pf, (20, 100e3, 1e9)))
    noise = numbers(output, ['tia_gain', 'tia_output_noise'])
    follow = table(folder / 'follow.txt', 6)
    impedance = table(folder / 'transimpedance.txt', 4)
    frequency = follow[:, 1]
    measured_follow = follow[:, 2] + 1j * follow[:, 3]
    vp = follow[:, 4] + 1j * follow[:, 5]
    transimpedance = impedance[:, 2] + 1j * impedance[:, 3]
    if len(impedance) != len(follow) or np.any(impedance[:, 1] != frequency):
        raise SystemExit('the follow and transimpedance sweeps differ')
    s = 2j * np.pi * frequency

    # VP's bias pole from 1/VP = (s C_VP + G_VP) / (s C_FB V_AC)
    below = frequency <= 10e6
    basis = np.stack([np.ones(below.sum()), 1 / s[below]], axis=1)
    goal = 1 / vp[below]
    inverse_high, inverse_low = np.linalg.lstsq(np.concatenate([basis.real, basis.imag]),
                                                np.concatenate([goal.real, goal.imag]), rcond=None)[0]
    if inverse_high <= 0 or inverse_low <= 0:
        raise SystemExit('VP does not fit one bias pole')

    try:
        follow_fit, follow_error = channel_model.fit_response('follow', frequency, measured_follow - s * residual * transimpedance, True)
        impedance_fit, impedance_error = channel_model.fit_response('transimpedance', frequency, transimpedance, False)
    except ValueError as error:
        raise SystemExit(str(error))
    return {**follow_fit, **impedance_fit, 'vp_time': inverse_high / inverse_low,
            'tia_noise': noise['tia_output_noise'] / noise['tia_gain']}, max(follow_error, impedance_error)


def stage2_deck(vdd):
    """The stage-2 gain deck's circuit with this bench's own analyses at the highest and lowest gains."""
    text = (ROOT / 'benches' / 'stage2_ac.sp').read_text()
    circuit = text.split('.control', 1)[0].replace('$ROOT', str(ROOT))
    circuit = circuit.replace('vin vt_src 0 dc {vdd/2} ac 1', 'vin vt_src 0 dc {vdd/2} ac 1 sin({vdd/2} 0 5meg)')
    if 'sin({vdd/2} 0 5meg)' not in circuit or 'xstage2' not in circuit:
        raise SystemExit('the stage-2 gain deck no longer has its input source or stage 2')
    lines = [circuit.replace('.include', f'.param gain_code=3\n.include', 1)]
    overdrive = {3: 0.1, 0: 0.3}
    lines += ['.control', 'set wr_singlescale']
    for gain in (3, 0):
        lines += [
            f'alterparam gain_code={gain}', 'reset',
            'op',
            f'let offset_{gain} = v(v2)-v(vcm)',
            f'echo "offset_{gain} = $&offset_{gain}"',
            'ac dec 20 100k 1g',
            'let response_real = real(v(v2))', 'let response_imag = imag(v(v2))', 'let hertz = real(frequency)',
            f'wrdata stage2_{gain}.txt hertz response_real response_imag',
            # the feedback is capacitive, so the output swing comes from a tone that overdrives it
            f'alter @vin[sin] = [ {vdd / 2:.4f} {overdrive[gain]} 5meg ]',
            'tran 0.1n 300n 0 0.5n',
            'let swing = v(v2)-v(vcm)',
            'meas tran swing_low min swing from=100n to=300n',
            'meas tran swing_high max swing from=100n to=300n',
            f'echo "swing_low_{gain} = $&swing_low"',
            f'echo "swing_high_{gain} = $&swing_high"',
            f'alter @vin[sin] = [ {vdd / 2:.4f} 0 5meg ]',
        ]
    lines += [
        'alterparam gain_code=3', 'reset',
        # .noise sees no clocked-circuit noise, so this density is an estimate
        'noise v(v2) vin lin 1 5meg 5meg',
        'let stage2_noise = inoise_spectrum',
        'echo "stage2_noise = $&stage2_noise"',
        '.endc', '.end',
    ]
    return '\n'.join(lines) + '\n'


def stage2(folder, header, netlist, vdd, temperature):
    output = run_deck(folder, 'stage2', f'stage 2 parameters\n.include "{header}"\n.include "{netlist}"\n' + stage2_deck(vdd).split('\n', 1)[1])
    found = numbers(output, ['offset_3', 'offset_0', 'stage2_noise', 'swing_low_3', 'swing_high_3', 'swing_low_0', 'swing_high_0'])
    result = {}
    for gain in (3, 0):
        data = table(folder / f'stage2_{gain}.txt', 4)
        frequency, response = data[:, 1], data[:, 2] + 1j * data[:, 3]
        # an inverting gain with two poles, which also holds the peaking of the slow corner
        band = (frequency >= 1e6) & (frequency <= 150e6)
        (numerator,), (constant, linear, _) = channel_model.rational(frequency[band], -response[band], 2, 0)
        if numerator <= 0 or constant <= 0 or linear <= 0:
            raise SystemExit(f'stage 2 does not fit an inverting gain with two poles ({numerator:.3g}, {constant:.3g}, {linear:.3g})')
        # the gain is held to the measured one at 5 MHz, where the loop gain is set
        at_tone = np.argmin(np.abs(frequency - TONE))
        fitted = channel_model.evaluate(np.array([numerator]), np.array([constant, linear, 1.0]), frequency[at_tone:at_tone + 1])[0]
        numerator *= abs(response[at_tone]) / abs(fitted)
        result[gain] = {'stage2_gain': numerator / constant, 'stage2_frequency': np.sqrt(constant) * channel_model.SCALE / (2 * np.pi),
                        'stage2_q': np.sqrt(constant) / linear,
                        'stage2_offset': found[f'offset_{gain}'], 'v2_low': found[f'swing_low_{gain}'],
                        'v2_high': found[f'swing_high_{gain}']}
    # the 1 kohm source resistor's own noise is taken out of the input-referred density
    source = 4 * BOLTZMANN * (temperature + 273.15) * 1e3
    own = found['stage2_noise'] ** 2 - source
    result['stage2_noise'] = np.sqrt(own) if own > 0 else 0.0
    return result


def run_tolerant(folder, name, text, tolerated=None):
    """run_deck, except that error lines matching `tolerated` are returned rather than fatal."""
    deck = folder / f'{name}.sp'
    deck.write_text(text)
    result = subprocess.run(['ngspice', '-b', str(deck)], cwd=folder, capture_output=True, text=True, errors='replace')
    output = result.stdout + result.stderr
    (folder / f'{name}.log').write_text(output)
    fatal = [line for line in output.splitlines()
             if re.search(r'^\s*(Error|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|Unable to open', line, re.I)]
    failed = [line for line in fatal if not (tolerated and re.search(tolerated, line))]
    if result.returncode != 0 or failed:
        raise SystemExit(f'{name} failed (exit {result.returncode}): {"; ".join(failed[:3])}')
    return output, len(fatal) - len(failed)


def quantizer(folder, header, netlist):
    """Thresholds and decision times from the quantizer's own deck, run on this corner's cells."""
    text = (ROOT / 'benches' / 'quantizer.sp').read_text()
    deck = text.replace('.include netlist/bb_quantizer.spice',
                        f'.include "{header}"\n.include "{netlist}"\n.include "{ROOT / "netlist" / "bb_quantizer.spice"}"', 1)
    if deck == text:
        raise SystemExit('the quantizer deck no longer includes netlist/bb_quantizer.spice')
    # In a mismatch sample the deck's probe comparator keeps its own offset, so it decides the small
    # overdrives the wrong way or not at all, and its decision times are void there.
    sample = os.environ.get('SIGNOFF_SEED', '') != ''
    output, _ = run_tolerant(folder, 'quantizer', deck, r'measure\s+tout\s+when\(WHEN\) : out of interval' if sample else None)
    names = [f'th_{side}_y{level}_mv' for level in (0, 3, 7) for side in ('hi', 'lo')] + ['tdec_plate_5mv_ps']
    found = numbers(output, names)
    result = {f'{"high" if side == "hi" else "low"}_{level}': found[f'th_{side}_y{level}_mv'] * 1e-3
              for level in (0, 3, 7) for side in ('hi', 'lo')}
    result['decision_5mv'] = found['tdec_plate_5mv_ps'] * 1e-12
    if not 0 < result['decision_5mv'] < 1 / CLOCK:
        raise SystemExit(f'the comparators did not decide 5 mV on their plates within a clock ({result["decision_5mv"]:.3g} s)')
    if sample:
        # the plates' 5 mV figure, which is measured from each comparator's own threshold, with no regeneration term
        result['decision_time'] = result['decision_5mv']
        result['regeneration'] = 0.0
        return result

    # regeneration from the decision times at 1 mV and 0.1 mV of overdrive
    probe = numbers(output, ['tdec_1mv_ps', 'tdec_100uv_ps'])
    result['decision_time'] = probe['tdec_1mv_ps'] * 1e-12
    result['regeneration'] = (probe['tdec_100uv_ps'] - probe['tdec_1mv_ps']) * 1e-12 / np.log(10)
    if result['regeneration'] <= 0:
        raise SystemExit('the decision time does not grow as the overdrive falls')
    return result


def timing_deck(header, netlist, code, cs_pf, vdd):
    """The controller's register clock and one T flop, kit cells, driving one DAC unit of the bridge."""
    body = [
        'register clock and dac delay',
        includes(header, netlist),
        f'.param code={code}',
        'vdda vdda 0 {vdd}',
        'vddd vddd 0 {vdd}',
        *references(),
        *FRONT_END,
        'vclk clk_src 0 pulse(0 {vdd} 10n 50p 50p 2.45n 5n)',
        'rclk clk_src clk 50',
        'vreset reset_src 0 pwl(0 0 5n 0 5.1n {vdd})',
        'rreset reset_src reset_n 1k',
        'xdelay1 clk_first clk vddd 0 sg13g2_dlygate4sd3_1',
        'xdelay2 clk_second clk_first vddd 0 sg13g2_dlygate4sd3_1',
        'xdelay3 clk_third clk_second vddd 0 sg13g2_dlygate4sd3_1',
        'xdelay4 clk_fourth clk_third vddd 0 sg13g2_dlygate4sd3_1',
        'xdelay5 clk_register clk_fourth vddd 0 sg13g2_dlygate4sd2_1',
        # the register clock drives ten flops in the controller
        'cclock_load clk_register 0 20f',
        'xflop t3 t3_n clk_register vddd reset_n vddd 0 sg13g2_dfrbp_1',
        'cw_t3 t3 0 8f',
        'xbridge vdda 0 vcm vrefp vrefn 0 0 0 t3 vddd vddd vddd elem vp cc5 cc4 cc3 cc2 cc1 cc0 0 0 0 0 0 bb_bridge',
        *code_sources('cc', 'code', 6),
        f'cs elem 0 {cs_pf}p',
        'cpad elem 0 0.1p',
        '.options method=trap reltol=1e-3',
        '.tran 10p 20n',
        '.control',
        'run',
        f'meas tran clock_at when v(clk)={vdd / 2} rise=1',
        f'meas tran register_at when v(clk_register)={vdd / 2} rise=1',
        'meas tran vp_before find v(vp) at=10n',
        'meas tran vp_after find v(vp) at=19.5n',
        'let vp_middle = (vp_before + vp_after)/2',
        'let vp_late = vp_before + 0.9*(vp_after - vp_before)',
        'meas tran vp_at when v(vp)=$&vp_middle rise=1 td=10n',
        'meas tran vp_settled when v(vp)=$&vp_late rise=1 td=10n',
        'let register_delay = register_at - clock_at',
        'let dac_middle = vp_at - register_at',
        'let dac_settled = vp_settled - register_at',
        'let vp_step = vp_after - vp_before',
        'echo "register_delay = $&register_delay"',
        'echo "dac_middle = $&dac_middle"',
        'echo "dac_settled = $&dac_settled"',
        'echo "vp_step = $&vp_step"',
        '.endc',
        '.end',
    ]
    return '\n'.join(body) + '\n'


def timing(folder, header, netlist, code, cs_pf, vdd):
    found = numbers(run_deck(folder, 'timing', timing_deck(header, netlist, code, cs_pf, vdd)),
                    ['register_delay', 'dac_middle', 'dac_settled', 'vp_step'])
    if (not 0 < found['register_delay'] < 1 / CLOCK or not 0 < found['dac_middle'] < found['dac_settled'] < 2 / CLOCK
            or found['vp_step'] <= 0):
        raise SystemExit(f'the register clock or DAC delay is out of range ({found})')

    # VP as a delayed exponential through its 50 and 90 % points
    settle = (found['dac_settled'] - found['dac_middle']) / np.log(5)
    delay = max(found['dac_middle'] - settle * np.log(2), 0.0)
    process = os.environ['SIGNOFF_PROCESS']
    liberty = {'tt': 'typ', 'ss': 'slow', 'ff': 'fast'}[process]
    logic = json.loads((ROOT / 'build' / 'rtl' / 'bb_ctrl_timing.json').read_text())[liberty]['input_ns'] * 1e-9
    return {'register_delay': found['register_delay'], 'dac_delay': delay, 'dac_settle': max(settle, 50e-12), 'logic_setup': logic}


def bridge(folder, header, netlist, cs_pf):
    """The code the trim lands on (the balance crossing truncated), its residual and the DAC level at VP there."""
    folder.mkdir(parents=True, exist_ok=True)
    crossing, unit_ff = balance(folder, header, netlist, cs_pf)
    code = int(np.floor(crossing))
    return code, {'residual': (crossing - code) * unit_ff * 1e-15, 'level_step': dac_step(folder, code)}


def element_parameters(folder, header, netlist, cs_pf):
    code, found = bridge(folder, header, netlist, cs_pf)
    parameters, worst = tia(folder, header, netlist, code, cs_pf, found['residual'])
    return code, {**found, **parameters}, worst


def extract(folder, header, netlist, cs_pf=1.6, gain_code=3):
    """Every model parameter at this corner and sample, for an element of `cs_pf`."""
    vdd = float(os.environ['SIGNOFF_VDD'])
    temperature = float(os.environ.get('SIGNOFF_TEMP', '27'))
    r_m, l_m, c_m = element()
    code, parameters, worst = element_parameters(folder / f'cs_{cs_pf}', header, netlist, cs_pf)
    amplifier = stage2(folder, header, netlist, vdd, temperature)
    parameters.update(amplifier[gain_code])
    parameters['stage2_noise'] = amplifier['stage2_noise']
    parameters.update(quantizer(folder, header, netlist))
    parameters.update(timing(folder, header, netlist, code, cs_pf, vdd))
    parameters.update({'r_m': r_m, 'l_m': l_m, 'c_m': c_m,
                       'source_noise': np.sqrt(4 * BOLTZMANN * (temperature + 273.15) / r_m)})
    # time-gain compensation scales the DAC span inversely with the stage-2 gain
    parameters['level_step'] *= 2 ** (3 - gain_code)
    return code, parameters, amplifier, worst


def sndr(executable, parameters, level_db=0.0, cycles=RECORD_CYCLES, noise=True, seed=1, record=None):
    """SNDR in band of a coherent full-scale tone near 5 MHz, and the share of clocks at a rail."""
    periods = round(TONE * cycles / CLOCK)
    frequency = (periods | 1) * CLOCK / cycles
    amplitude = FULL_SCALE_LEVELS * parameters['level_step'] * 10 ** (level_db / 20)
    total = cycles + SETTLE_CYCLES
    _, state, _ = channel_model.run(executable, parameters, (frequency, amplitude, 0.0, FIRST), total, noise, seed, record)
    record = state[-cycles:]
    return measure.sndr_db(record, CLOCK, frequency, BAND), float(np.mean((record == 0) | (record == 7)))


def main():
    folder, header, netlist = environment()
    started = time.time()
    cs_pf = float(os.environ.get('SIGNOFF_CS_PF', '1.6'))
    gain_code = int(float(os.environ.get('SIGNOFF_GAIN_CODE', '3')))
    # a mismatch sample carries its seed, and prints the main figure alone
    sample = os.environ.get('SIGNOFF_SEED', '') != ''
    seed = int(os.environ.get('SIGNOFF_SEED') or 1)

    code, parameters, amplifier, worst = extract(folder, header, netlist, cs_pf, gain_code)
    print(f'balance_code = {code}')
    for name in channel_model.PARAMETERS:
        print(f'param_{name} = {parameters[name]:.6g}')
    print(f'tia_fit_error = {worst:.4f}')
    print(f'decision_5mv_ps = {parameters["decision_5mv"] * 1e12:.1f}')
    print(f'full_scale_mv = {FULL_SCALE_LEVELS * parameters["level_step"] * 1e3:.3f}')
    extraction_seconds = time.time() - started

    executable = channel_model.build(folder / 'verilated')
    started_records = time.time()
    value, rails = sndr(executable, parameters, seed=seed, record=folder / 'record.txt')
    print(f'sndr_db = {value:.2f}')
    print(f'rail_share = {rails:.4f}')

    if not sample:
        for level_db, name in ((-3, 'sndr_m3dbfs_db'), (-6, 'sndr_m6dbfs_db')):
            print(f'{name} = {sndr(executable, parameters, level_db, seed=seed)[0]:.2f}')
        print(f'sndr_quiet_db = {sndr(executable, parameters, noise=False)[0]:.2f}')

        # the residual band's ends
        for residual_ff, name in ((0, 'sndr_residual_0ff_db'), (50, 'sndr_residual_50ff_db'), (-50, 'sndr_residual_m50ff_db')):
            print(f'{name} = {sndr(executable, {**parameters, "residual": residual_ff * 1e-15}, seed=seed)[0]:.2f}')

        # the 6 dB setting
        if gain_code == 3:
            low_gain = {**parameters, **amplifier[0], 'level_step': parameters['level_step'] * 8}
            value, rails = sndr(executable, low_gain, seed=seed)
            print(f'sndr_6db_db = {value:.2f}')
            print(f'rail_share_6db = {rails:.4f}')

    # Other elements, each at its own trimmed code, only where MODEL_ELEMENTS is set (make
    # model-elements). Their extraction took a third of the bench's time, and the planted stage-2
    # fault reruns the bench at every corner.
    if not sample and 'MODEL_ELEMENTS' in os.environ:
        for other, name in ((0.5, 'sndr_cs05_db'), (2.7, 'sndr_cs27_db')):
            other_code, found, _ = element_parameters(folder / f'cs_{other}', header, netlist, other)
            changed = {**parameters, **found, 'level_step': found['level_step'] * 2 ** (3 - gain_code)}
            value, rails = sndr(executable, changed, seed=seed)
            print(f'{name} = {value:.2f}')
            print(f'{name.replace("sndr", "rail_share").replace("_db", "")} = {rails:.4f}')
            print(f'{name.replace("sndr_", "level_step_").replace("_db", "")}_mv = {found["level_step"] * 1e3:.3f}')
            print(f'{name.replace("sndr_", "residual_").replace("_db", "")}_ff = {found["residual"] * 1e15:.2f}')
            print(f'{name.replace("sndr", "balance_code").replace("_db", "")} = {other_code}')

    print(f'record_seconds = {time.time() - started_records:.1f}')
    print(f'extraction_seconds = {extraction_seconds:.1f}')


if __name__ == '__main__':
    main()
