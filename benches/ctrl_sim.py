#!/usr/bin/env python3
"""The controller's self-checking bench in Icarus and Verilator, and its reset test in Icarus."""
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / 'benches' / 'ctrl'
RTL = ROOT / 'rtl' / 'bb_ctrl.sv'
MINUTES = 10


def kit_verilog():
    folder = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'ihp-sg13g2' / 'libs.ref' / 'sg13g2_stdcell' / 'verilog'
    files = [folder / 'sg13g2_stdcell.v', folder / 'sg13g2_udp.v']
    for path in files:
        if not path.is_file():
            raise SystemExit(f'kit cell Verilog {path} is missing')
    return files


def run(command, folder):
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True,
                                timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SystemExit(f'{Path(command[0]).name} ran past {MINUTES} minutes')
    if result.returncode != 0:
        raise SystemExit(f'{Path(command[0]).name} failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}')
    return result.stdout


def tool(name):
    path = shutil.which(name)
    if not path:
        raise SystemExit(f'{name} is not on PATH')
    return path


def verilator_cells(kit, folder):
    """The kit's cell Verilog as Verilator needs it. Verilator drops specify blocks, and with them
    the timing checks that drive the flops' delayed clock, data and reset nets, so each such net is
    driven from its own signal here. It also runs each flop's table as a blocking assignment, so a
    flop's output can change before another process on the same clock edge has read it, and UP and
    DN then miss the steps into 7 and 0, having read T[6] and T[0] after they changed. Each flop's
    output therefore follows its table after a clock-to-Q of 100 ps."""
    source = kit[0].read_text()
    modules = re.split(r'(?m)^(?=endmodule\b)', source)
    checks = re.compile(r'\$(?:setuphold|recrem)\s*\(([^;]*)\)\s*;')
    flops = re.compile(r'^(\s*ihp_dff\w*\s*\()\s*(\w+)\s*,', re.M)
    out = []
    for text in modules:
        assigns = {}
        for check in checks.finditer(text):
            arguments = [part.strip() for part in check.group(1).split(',')]
            if len(arguments) < 9:
                continue
            for event, delayed in ((arguments[0], arguments[7]), (arguments[1], arguments[8])):
                signal = event.split()[-1]
                if delayed and delayed not in assigns:
                    assigns[delayed] = signal
        lines = [f'\tassign {net} = {signal};\n' for net, signal in assigns.items()]
        for flop in flops.finditer(text):
            lines += [f'\twire {flop.group(2)}_table;\n', f'\tassign #0.1 {flop.group(2)} = {flop.group(2)}_table;\n']
        text = flops.sub(lambda flop: f'{flop.group(1)}{flop.group(2)}_table,', text)
        out.append(text + ''.join(lines))
    cells = folder / 'sg13g2_stdcell_verilator.v'
    cells.write_text(''.join(out))
    return [cells, kit[1]]


def figure(output, name, simulator):
    values = re.findall(rf'^{name} = (\d+)$', output, re.M)
    if len(values) != 1:
        raise SystemExit(f'{simulator} printed {len(values)} lines of {name}:\n{output[-3000:]}')
    return int(values[0])


def report(output, simulator):
    for line in output.splitlines():
        if line.startswith('FAIL') or line.startswith('UNKNOWN'):
            print(f'{simulator}: {line}')


def main():
    folder = Path(os.environ.get('SIGNOFF_DIR', ROOT / 'build' / 'ctrl_sim')).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    iverilog, vvp, verilator = tool('iverilog'), tool('vvp'), tool('verilator')
    kit = kit_verilog()
    bench = [BENCH / 'ctrl_bench.sv', BENCH / 'ctrl_plant.sv', RTL]

    # self-checking bench in Icarus
    run([iverilog, '-g2012', '-o', folder / 'ctrl_bench.vvp', '-s', 'ctrl_bench', *bench, *kit], folder)
    output = run([vvp, '-n', folder / 'ctrl_bench.vvp'], folder)
    (folder / 'ctrl_bench_icarus.log').write_text(output)
    failures_icarus = figure(output, 'failures', 'the Icarus bench')
    report(output, 'icarus')

    # the same bench in Verilator, one thread
    build = folder / 'verilator'
    shutil.rmtree(build, ignore_errors=True)
    run([verilator, '--binary', '--timing', '--threads', '1', '--build-jobs', '1', '-O1',
         '-Wno-fatal', '-Wno-lint', '-Wno-style', '-Wno-SPECIFYIGN', '-Wno-TIMESCALEMOD',
         '--top-module', 'ctrl_bench', '-Mdir', build, '-o', 'ctrl_bench',
         *bench, *verilator_cells(kit, folder)], folder)
    output = run([build / 'ctrl_bench'], folder)
    (folder / 'ctrl_bench_verilator.log').write_text(output)
    failures_verilator = figure(output, 'failures', 'the Verilator bench')
    report(output, 'verilator')

    # reset test in Icarus
    run([iverilog, '-g2012', '-o', folder / 'ctrl_reset.vvp', '-s', 'ctrl_reset', BENCH / 'ctrl_reset.sv', RTL, *kit], folder)
    output = run([vvp, '-n', folder / 'ctrl_reset.vvp'], folder)
    (folder / 'ctrl_reset.log').write_text(output)
    unknown = figure(output, 'unknown_outputs', 'the reset test')
    report(output, 'reset test')

    print(f'Icarus {failures_icarus} and Verilator {failures_verilator} failing checks')
    print(f'failures = {failures_icarus + failures_verilator}')
    print(f'unknown_outputs = {unknown}')


if __name__ == '__main__':
    main()
