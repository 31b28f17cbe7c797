#!/usr/bin/env python3
"""Write the synthesised controller as an Icarus event model behind kit cells drawn as transistors."""
import argparse
import json
import re
import subprocess
import tempfile
from pathlib import Path

# the kit-cell clock delay chain, which stays transistors, as (cell, output) from CLK
DELAY_CHAIN = [('sg13g2_dlygate4sd3_1', 'clk_first'), ('sg13g2_dlygate4sd3_1', 'clk_second'),
               ('sg13g2_dlygate4sd3_1', 'clk_third'), ('sg13g2_dlygate4sd3_1', 'clk_fourth'),
               ('sg13g2_dlygate4sd2_1', 'clk_register')]
REGISTER_CLOCK = 'clk_register'

# inputs that the comparator latches drive, received by kit inverters
RECEIVED = ('HI', 'LO')

LIBERTY_CORNERS = {'typ': 'typ_1p20V_25C', 'slow': 'slow_1p08V_125C', 'fast': 'fast_1p32V_m40C'}


def run(command, **options):
    result = subprocess.run(command, capture_output=True, text=True, **options)
    if result.returncode != 0:
        raise SystemExit(f'{command[0]} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}')
    return result.stdout


def cut_delay_chain(netlist, liberty, output):
    """The flattened controller less its delay cells, with the register clock as an input."""
    script = '; '.join([
        f'read_liberty -lib {liberty}',
        f'read_verilog {netlist}',
        'hierarchy -top bb_ctrl',
        *[f'delete t:{cell}' for cell in sorted({cell for cell, _ in DELAY_CHAIN})],
        f'expose -input w:{REGISTER_CLOCK}',
        'rename bb_ctrl bb_ctrl_logic',
        'opt_clean -purge',
        f'write_verilog -noattr {output}',
    ])
    run(['yosys', '-q', '-p', script])


def module_ports(path):
    """Ports of the cut module as (direction, name, width), in declaration order."""
    ports = []
    for direction, width, name in re.findall(r'^\s*(input|output)\s+(?:\[(\d+):0\]\s+)?(\w+)\s*;', Path(path).read_text(), re.M):
        ports.append((direction, name, int(width) + 1 if width else 1))
    if not ports:
        raise SystemExit(f'no ports found in {path}')
    return ports


def bits(name, width):
    return [name] if width == 1 else [f'{name}[{index}]' for index in reversed(range(width))]


def identifier(bit):
    return re.sub(r'\[(\d+)\]', r'\1', bit)


def wrapper(ports, reset):
    """One scalar port a bit, inputs first. Received inputs arrive inverted, and every output
    that resets to 1 leaves inverted, because d_cosim holds its outputs at 0 in the operating point."""
    inputs = [bit for direction, name, width in ports if direction == 'input' for bit in bits(name, width)]
    outputs = [bit for direction, name, width in ports if direction == 'output' for bit in bits(name, width)]
    header = [f'input {identifier(bit)}{"_b" if bit in RECEIVED else ""}' for bit in inputs]
    header += [f'output {identifier(bit)}' for bit in outputs]
    lines = ['`timescale 1ps/1ps', 'module bb_ctrl_events(' + ', '.join(header) + ');']
    connections = []
    for direction, name, width in ports:
        lines.append(f'    wire {f"[{width - 1}:0] " if width > 1 else ""}core_{name};')
        connections.append(f'.{name}(core_{name})')
    lines.append('    bb_ctrl_logic core (' + ', '.join(connections) + ');')
    for direction, name, width in ports:
        for index, bit in enumerate(bits(name, width)):
            net = f'core_{name}' + (f'[{width - 1 - index}]' if width > 1 else '')
            if direction == 'input':
                source = identifier(bit) + ('_b' if bit in RECEIVED else '')
                lines.append(f'    assign {net} = {"!" if bit in RECEIVED else ""}{source};')
            else:
                lines.append(f'    assign {identifier(bit)} = {"!" if reset[bit] else ""}{net};')
    lines.append('endmodule')
    return inputs, outputs, '\n'.join(lines) + '\n'


def reset_values(ports, sources, folder):
    """Every output's value while RST_N is held low and both clocks run."""
    inputs = [(name, width) for direction, name, width in ports if direction == 'input']
    outputs = [(name, width) for direction, name, width in ports if direction == 'output']
    bench = ['`timescale 1ps/1ps', 'module reset_bench;']
    bench += [f'    reg {f"[{width - 1}:0] " if width > 1 else ""}{name} = 0;' for name, width in inputs]
    bench += [f'    wire {f"[{width - 1}:0] " if width > 1 else ""}{name};' for name, width in outputs]
    bench.append('    bb_ctrl_logic core (' + ', '.join(f'.{name}({name})' for name, _ in inputs + outputs) + ');')
    bench += ['    always #2500 CLK = !CLK;', f'    initial forever #2500 {REGISTER_CLOCK} = #1000 !{REGISTER_CLOCK};',
              '    initial begin', '        #20000;']
    bench += [f'        $display("{name} %b", {name});' for name, _ in outputs]
    bench += ['        $finish;', '    end', 'endmodule']
    test = folder / 'reset_bench.v'
    test.write_text('\n'.join(bench) + '\n')
    program = folder / 'reset_bench.vvp'
    run(['iverilog', '-g2012', '-o', str(program), '-s', 'reset_bench', str(test), *sources])
    values = {}
    for line in run(['vvp', '-n', str(program)]).splitlines():
        match = re.match(r'(\w+) ([01xz]+)$', line.strip())
        if match:
            name, pattern = match.groups()
            if set(pattern) - {'0', '1'}:
                raise SystemExit(f'output {name} is {pattern} in reset')
            width = len(pattern)
            for bit, value in zip(bits(name, width), pattern):
                values[bit] = value == '1'
    missing = [bit for name, width in outputs for bit in bits(name, width) if bit not in values]
    if missing:
        raise SystemExit(f'the reset bench printed no value for {missing}')
    return values


def timing(netlist, liberty_folder, folder):
    """Input-to-register delay with setup, and clock to output, from the kit Liberty of each corner."""
    figures = {}
    for corner, suffix in LIBERTY_CORNERS.items():
        script = folder / f'timing_{corner}.tcl'
        script.write_text('\n'.join([
            f'read_liberty {liberty_folder}/sg13g2_stdcell_{suffix}.lib',
            f'read_verilog {netlist}',
            'link_design bb_ctrl_logic',
            f'create_clock -name register -period 5 [get_ports {REGISTER_CLOCK}]',
            'set_input_delay 0 -clock register [get_ports {HI LO}]',
            'set_output_delay 0 -clock register [get_ports {T[*]}]',
            'set_input_transition 0.05 [all_inputs]',
            'set_load 0.01 [all_outputs]',
            'report_checks -from [get_ports {HI LO}] -digits 4',
            'report_checks -to [get_ports {T[*]}] -digits 4',
            'exit',
        ]) + '\n')
        report = run(['sta', '-no_init', '-no_splash', '-exit', str(script)])
        slacks = [float(value) for value in re.findall(r'^\s*(-?[\d.]+)\s+slack', report, re.M)]
        arrivals = [float(value) for value in re.findall(r'^\s*([\d.]+)\s+data arrival time', report, re.M)]
        if len(slacks) != 2 or len(arrivals) < 2:
            raise SystemExit(f'the timing report of corner {corner} has no path from HI or LO and to T')
        figures[corner] = {'input_ns': round(5 - slacks[0], 4), 'output_ns': round(arrivals[-1], 4)}
    return figures


def spice(order, inputs, outputs, reset):
    """bb_ctrl with the kit-cell netlist's ports in their order, the logic as one d_cosim instance.
    Bus bits lose their brackets, which XSPICE vectors do not take."""
    lines = ['* written by scripts/cosim_ctrl.py from the synthesised netlist',
             f'.subckt bb_ctrl {" ".join(identifier(port) for port in order)}', '', '* clock delay cells']
    sources = ['CLK'] + [target for _, target in DELAY_CHAIN[:-1]]
    for index, (source, (cell, target)) in enumerate(zip(sources, DELAY_CHAIN)):
        lines.append(f'Xdelay{index} {target} {source} VDDD VSS {cell}')
    lines += ['', '* receivers after the comparator latches and on the register clock']
    for bit in RECEIVED:
        lines.append(f'Xreceive_{bit.lower()} {bit.lower()}_b {bit} VDDD VSS sg13g2_inv_1')
    lines.append(f'Xreceive_clock register_received {REGISTER_CLOCK} VDDD VSS sg13g2_buf_1')

    analog = {bit: (f'{bit.lower()}_b' if bit in RECEIVED else 'register_received' if bit == REGISTER_CLOCK else identifier(bit))
              for bit in inputs}
    data = [bit for bit in inputs if bit in RECEIVED]
    others = [bit for bit in inputs if bit not in RECEIVED]
    lines += ['', '* into events']
    lines.append(f'Areceive_data [{" ".join(analog[bit] for bit in data)}] [{" ".join("event_" + identifier(bit) for bit in data)}] bb_ctrl_data')
    lines.append(f'Areceive_other [{" ".join(analog[bit] for bit in others)}] [{" ".join("event_" + identifier(bit) for bit in others)}] bb_ctrl_clock')
    lines.append(f'Alogic [{" ".join("event_" + identifier(bit) for bit in inputs)}] '
                 f'[{" ".join("event_out_" + identifier(bit) for bit in outputs)}] bb_ctrl_events')

    lines += ['', '* output drivers']
    for bit in outputs:
        name = identifier(bit)
        model = 'bb_ctrl_drive' if reset[bit] else 'bb_ctrl_drive_inverted'
        lines.append(f'Adrive_{name} [event_out_{name}] [drive_{name}] {model}')
        lines.append(f'Xdrive_{name} {name} drive_{name} VDDD VSS sg13g2_inv_1')
    lines.append('.ends bb_ctrl')
    return '\n'.join(lines) + '\n'


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('netlist', help='the flattened gate-level Verilog of bb_ctrl')
    parser.add_argument('kit_spice', help='the kit-cell SPICE netlist of bb_ctrl, for its port order')
    parser.add_argument('--kit-verilog', required=True, help='folder of the kit cell Verilog')
    parser.add_argument('--liberty', required=True, help='folder of the kit Liberty files')
    parser.add_argument('--output', required=True, help='folder for the model, the wrapper and the timing')
    args = parser.parse_args()

    folder = Path(args.output)
    folder.mkdir(parents=True, exist_ok=True)
    logic = folder / 'bb_ctrl_logic.v'
    cut_delay_chain(args.netlist, f'{args.liberty}/sg13g2_stdcell_{LIBERTY_CORNERS["typ"]}.lib', logic)
    ports = module_ports(logic)
    if (('input', REGISTER_CLOCK, 1)) not in ports:
        raise SystemExit(f'the cut netlist has no input {REGISTER_CLOCK}')
    kit = [f'{args.kit_verilog}/sg13g2_stdcell.v', f'{args.kit_verilog}/sg13g2_udp.v']

    with tempfile.TemporaryDirectory() as scratch:
        reset = reset_values(ports, [str(logic), *kit], Path(scratch))
        figures = timing(logic, args.liberty, Path(scratch))

    inputs, outputs, verilog = wrapper(ports, reset)
    (folder / 'bb_ctrl_events.v').write_text(verilog)
    run(['iverilog', '-g2012', '-o', str(folder / 'bb_ctrl_events.vvp'), '-s', 'bb_ctrl_events',
         str(folder / 'bb_ctrl_events.v'), str(logic), *kit])

    header = Path(args.kit_spice).read_text()
    match = re.search(r'^\.subckt\s+bb_ctrl\s+(.*)$', header, re.M | re.I)
    if not match:
        raise SystemExit(f'no subcircuit bb_ctrl in {args.kit_spice}')
    order = match.group(1).split()
    expected = set(inputs) - {REGISTER_CLOCK} | set(outputs) | {'VDDD', 'VSS'}
    if set(order) != expected:
        raise SystemExit(f'the kit-cell ports {sorted(set(order) ^ expected)} differ from the cut netlist')
    (folder / 'bb_ctrl_cosim.spice').write_text(spice(order, inputs, outputs, reset))
    (folder / 'bb_ctrl_timing.json').write_text(json.dumps(figures, indent=1) + '\n')


if __name__ == '__main__':
    main()
