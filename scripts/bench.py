"""Deck writing and the bridge balance search shared by the whole-channel command benches."""
import json
import os
import re
import subprocess
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent

# references at the highest gain, as offsets from VCM
DAC_SPAN = 0.128
QUANTIZER_SPAN = 0.40


def environment():
    try:
        return Path(os.environ['SIGNOFF_DIR']), Path(os.environ['SIGNOFF_HEADER']), Path(os.environ['SIGNOFF_NETLIST'])
    except KeyError as missing:
        raise SystemExit(f'{missing} is not set; run this bench through the sign-off command')


def run_deck(folder, name, text):
    """Run a deck and return its log. A long run at ngspice's default trtol that stops with a time
    step too small is run once more at the trtol of 1 that ngspice takes with XSPICE devices, and
    says so in a figure of its own."""
    try:
        return ngspice(folder, name, text)
    except TimestepTooSmall as stopped:
        if not DEFAULT_TRTOL.search(text):
            raise SystemExit(str(stopped))
    print(f'{name}_rerun_at_trtol_1 = 1')
    try:
        return ngspice(folder, f'{name}_trtol_1', DEFAULT_TRTOL.sub('', text))
    except TimestepTooSmall as stopped:
        raise SystemExit(str(stopped))


# KLU factors the whole channel in a third of Sparse's time. With XSPICE devices ngspice keeps
# breakpoints down to 1e-20 s apart, and the bursts at typ with 2.7 pF stopped at 120 ns with a time
# step too small between two that lay under a picosecond apart, so closer ones are merged.
LONG_TRANSIENT = '.options klu minbreak=1e-12'

# the line that gives the long event-model runs ngspice's default truncation tolerance
DEFAULT_TRTOL = re.compile(r'^set xtrtol=7\n', re.M)


class TimestepTooSmall(Exception):
    pass


def ngspice(folder, name, text):
    deck = folder / f'{name}.sp'
    deck.write_text(text)
    log = folder / f'{name}.log'
    # ngspice's notes on stderr could land inside an echoed line, so they follow the output instead
    with open(log, 'w') as handle:
        result = subprocess.run(['ngspice', '-b', str(deck)], cwd=folder, stdout=handle, stderr=subprocess.PIPE,
                                text=True, errors='replace')
    with open(log, 'a') as handle:
        handle.write(result.stderr)
    output = log.read_text(errors='replace')
    fatal = [line for line in output.splitlines()
             if re.search(r'^\s*(Error|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|Unable to open', line, re.I)]
    if result.returncode != 0 or fatal:
        message = f'{name} failed (exit {result.returncode}): {"; ".join(fatal[:3])}'
        if any('Timestep too small' in line for line in fatal):
            raise TimestepTooSmall(message)
        raise SystemExit(message)
    return output


def seed_operating_point(folder, name, text):
    """The deck with a nodeset from an operating point solved beforehand with a shunt on every node.

    With the controller as kit cells the operating point ran into NaN at the first Newton step, and
    at slow_cold the transient's own gmin and source stepping then took over half an hour or failed.
    A 1 Tohm shunt on every node lets a separate operating point converge in about a minute, and the
    transient's own operating point starts from it and converges in a few iterations without the
    shunt."""
    circuit, _ = text.split('.control', 1)
    op_deck = circuit.replace('.options ', '.options rshunt=1e12 ', 1)
    if op_deck == circuit:
        raise SystemExit(f'{name}: the deck has no options line for the operating point shunt')
    run_deck(folder, f'{name}_op', op_deck + '.control\nop\nwrnodev operating_point.txt\n.endc\n.end\n')
    lines = (folder / 'operating_point.txt').read_text().splitlines()
    # KLU refused a nodeset on node mid, which only sources touch, so no node of a voltage source takes one
    held = set()
    for match in re.finditer(r'^v\S*\s+(\S+)\s+(\S+)', circuit, re.I | re.M):
        held.update(node.lower() for node in match.groups())
    nodeset = [re.sub(r'^\.ic ', '.nodeset ', line) for line in lines
               if line.startswith('.ic ') and re.match(r'\.ic v\((\S+)\)', line)[1].lower() not in held]
    if len(nodeset) < 100:
        raise SystemExit(f'{name}: the operating point gave only {len(nodeset)} node voltages')
    (folder / f'{name}_nodeset.spice').write_text('\n'.join(nodeset) + '\n')
    return text.replace('.control', f'.include "{folder / (name + "_nodeset.spice")}"\n.control', 1)


def includes(header, netlist, controller='cells'):
    """The cells, the SPICE levels and the controller, either as kit cells or as events."""
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    for level in ('bb_bridge', 'bb_quantizer', 'baker_bridge'):
        lines.append(f'.include "{ROOT / "netlist" / (level + ".spice")}"')
    if controller == 'events':
        lines.append(f'.include "{ROOT / "build" / "rtl" / "bb_ctrl_cosim.spice"}"')
        lines += controller_models()
    else:
        lines.append(f'.include "{ROOT / "build" / "rtl" / "bb_ctrl.spice"}"')
    # kit standard cells, unless the sign-off command has already put them among the cells
    if not re.search(r'^\.subckt\s+sg13g2_', Path(netlist).read_text(), re.I | re.M):
        lines.append(f'.include "{os.environ.get("PDK_ROOT", "/opt/pdk")}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"')
    lines.append(f'.include "{ROOT / "benches" / "bvd_element.spice"}"')
    return '\n'.join(lines)


def controller_models():
    """Bridges and the event model of the controller at this corner.

    The data inputs are delayed by the kit Liberty's input-to-register delay and setup, and the
    outputs by its clock to output, since the kit's cell Verilog has no delays. The Liberty
    corners are at 125 C for slow and -40 C for fast, not at the temperatures of slow_cold and
    fast_hot."""
    vdd = float(os.environ['SIGNOFF_VDD'])
    liberty = {'tt': 'typ', 'ss': 'slow', 'ff': 'fast'}[os.environ['SIGNOFF_PROCESS']]
    timing = json.loads((ROOT / 'build' / 'rtl' / 'bb_ctrl_timing.json').read_text())[liberty]
    program = ROOT / 'build' / 'rtl' / 'bb_ctrl_events.vvp'
    return [
        f'.model bb_ctrl_events d_cosim simulation="ivlng" sim_args=["{program}"] delay={timing["output_ns"]}n',
        f'.model bb_ctrl_data adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={timing["input_ns"]}n fall_delay={timing["input_ns"]}n',
        f'.model bb_ctrl_clock adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p',
        f'.model bb_ctrl_drive dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p',
        f'.model bb_ctrl_drive_inverted dac_bridge out_low={vdd} out_high=0 t_rise=50p t_fall=50p',
    ]


def code_sources(prefix, code_param, bits):
    lines = []
    for bit in reversed(range(bits)):
        level = f'{{vdd*(floor({code_param}/{2**bit})-2*floor({code_param}/{2**(bit + 1)}))}}'
        lines.append(f'v{prefix}{bit} {prefix}{bit}_src 0 {level}')
        lines.append(f'r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 1k')
    return lines


def references(vrefp_ac='', scale=1):
    """VCM and the DAC references, each through 100 ohm; the span grows by `scale` at the lower gains."""
    span = DAC_SPAN * scale
    return ['vcm vcm_src 0 {vdd/2}', 'rcm vcm_src vcm 100',
            f'vrefp vrefp_src 0 dc {{vdd/2+{span / 2}}}{vrefp_ac}', 'rrefp vrefp_src vrefp 100',
            f'vrefn vrefn_src 0 {{vdd/2-{span / 2}}}', 'rrefn vrefn_src vrefn 100']


def channel_supplies(scale=1):
    """Both supplies, VCM, the DAC references and the quantizer references, each reference through 100 ohm."""
    return ['vdda vdda 0 {vdd}', 'vddd vddd 0 {vdd}', *references(scale=scale),
            f'vqp vqp_src 0 {{vdd/2+{QUANTIZER_SPAN}}}', 'rqp vqp_src vqp 100',
            f'vqn vqn_src 0 {{vdd/2-{QUANTIZER_SPAN}}}', 'rqn vqn_src vqn 100']


# bias, TIA and stage 2 at its highest gain, with the quantizer's input as its load
FRONT_END = [
    'xbias vdda 0 ib_tia ib_s2 vbn vbp bb_bias',
    'xtia vdda 0 elem vp vt ib_tia 0 0 bb_tia',
    'xstage2 vdda 0 vt vcm v2 vdda vdda ib_s2 0 bb_stage2',
    'cload v2 0 0.3p',
]


def balance_deck(header, netlist, cs_pf, points):
    """AC decks over (code, extra ELEM capacitance) points; the element is C_S alone so that only the bridge is seen."""
    body = [
        'bridge balance search',
        includes(header, netlist),
        '.param code=32 ctest=0',
        'vdda vdda 0 {vdd}',
        *references(' ac 1'),
        *FRONT_END,
        'xbridge vdda 0 vcm vrefp vrefn vdda vdda vdda vdda vdda vdda vdda elem vp cc5 cc4 cc3 cc2 cc1 cc0 0 0 0 0 0 bb_bridge',
        *code_sources('cc', 'code', 6),
        f'cs elem 0 {cs_pf}p',
        'ctest elem 0 {ctest+1e-21}',
        'cpad elem 0 0.1p',
        '.control',
    ]
    for code, extra in points:
        body += [f'alterparam code={code}', f'alterparam ctest={extra}', 'reset', 'ac lin 1 5meg 5meg',
                 'let q = (v(vt)-v(vp))/v(vp)', 'let qr = real(q)', 'let qi = imag(q)', 'let drive = mag(v(vp))',
                 f'echo "point {code} {extra} $&qr $&qi"', f'echo "drive {code} {extra} $&drive"', 'destroy all']
    body += ['.endc', '.end']
    return '\n'.join(body) + '\n'


def parse_points(output):
    points = {}
    for line in output.splitlines():
        match = re.match(r'point (\S+) (\S+) (\S+) (\S+)$', line.strip())
        if match:
            code, extra, real, imag = match.groups()
            points[(int(float(code)), float(extra))] = complex(float(real), float(imag))
    return points


def dac_step(folder, code, span=DAC_SPAN):
    """One DAC level at VP with C_C at `code`, from the fine balance search's AC points.

    Those decks drive all seven units from VREFP, so one level is a seventh of VP's response."""
    for line in (folder / 'balance_fine.log').read_text().splitlines():
        match = re.match(r'drive (\S+) (\S+) (\S+)$', line.strip())
        if match and int(float(match.group(1))) == code and float(match.group(2)) == 0:
            return span * float(match.group(3)) / 7
    raise SystemExit(f'the fine balance search printed no DAC drive at code {code}')


def balance(folder, header, netlist, cs_pf):
    """Fractional balance code and the capacitance of one code step at this corner.

    The crossing is bracketed on a grid of eight codes before every code of the bracket is
    simulated, so that no straight line has to hold over the whole range."""
    grid = list(range(0, 64, 8)) + [63]
    coarse = parse_points(run_deck(folder, 'balance_coarse', balance_deck(header, netlist, cs_pf, [(code, 0) for code in grid])))
    if len(coarse) != len(grid):
        raise SystemExit('the coarse balance search printed too few results')
    step = (coarse[(63, 0)] - coarse[(0, 0)]) / 63

    def along(q):
        return (q * step.conjugate()).real / abs(step) ** 2

    signs = [along(coarse[(code, 0)]) > 0 for code in grid]
    changes = [index for index in range(len(grid) - 1) if signs[index] != signs[index + 1]]
    if len(changes) != 1:
        raise SystemExit(f'the bridge balance is not bracketed once between codes 0 and 63 ({len(changes)} sign changes)')
    low, high = grid[changes[0]], grid[changes[0] + 1]
    codes = list(range(low, high + 1))
    middle = (low + high) // 2
    points = [(code, 0) for code in codes] + [(middle, 50e-15)]
    fine = parse_points(run_deck(folder, 'balance_fine', balance_deck(header, netlist, cs_pf, points)))
    if len(fine) != len(points):
        raise SystemExit('the fine balance search printed too few results')
    crossing = measure.zero_crossing(codes, [along(fine[(code, 0)]) for code in codes])
    codes_per_test = along(fine[(middle, 50e-15)]) - along(fine[(middle, 0)])
    if codes_per_test >= 0:
        raise SystemExit('extra capacitance on ELEM did not move the balance to a higher code')
    unit_ff = 50.0 / -codes_per_test
    return crossing, unit_ff
