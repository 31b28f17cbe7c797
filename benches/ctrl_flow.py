#!/usr/bin/env python3
"""The controller through the kit's stock OpenROAD flow, with slack and routing violations from the routed block."""
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = 'bb_ctrl'
PLATFORM = 'ihp-sg13g2'
CORES = 2


def fail(message):
    print(f'ctrl_flow: {message}', file=sys.stderr)
    sys.exit(1)


def figure(text, name):
    found = re.findall(rf'^{name} = (-?[0-9.]+)$', text, re.M)
    if len(found) != 1:
        fail(f'{name} not read')
    return float(found[0])


def main():
    flow_home = os.environ.get('FLOW_HOME')
    if not flow_home or not Path(flow_home, 'Makefile').is_file():
        fail('FLOW_HOME does not hold the stock flow')

    signoff_dir = os.environ.get('SIGNOFF_DIR')
    work = Path(signoff_dir) / 'flow' if signoff_dir else ROOT / 'build' / 'ctrl_flow'
    # a fresh folder, so that no figure of an earlier run can be read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # the flow
    command = ['make', '-f', f'{flow_home}/Makefile', f'DESIGN_CONFIG={ROOT}/flow/config.mk',
               f'NUM_CORES={CORES}']
    start = time.monotonic()
    with open(work / 'flow.log', 'w') as log:
        done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                              env={**os.environ, 'TMPDIR': '/tmp'})
    minutes = (time.monotonic() - start) / 60
    if done.returncode != 0:
        tail = (work / 'flow.log').read_text().splitlines()[-20:]
        print('\n'.join(tail), file=sys.stderr)
        fail(f'the flow stopped with exit code {done.returncode}, see {work}/flow.log')

    results = work / 'results' / PLATFORM / DESIGN / 'base'
    reports = work / 'reports' / PLATFORM / DESIGN / 'base'
    logs = work / 'logs' / PLATFORM / DESIGN / 'base'

    # slack, worst over both corners after routing
    figures = results / 'ctrl_figures.txt'
    if not figures.is_file():
        fail(f'{figures} is missing')
    text = figures.read_text()
    setup_slack = figure(text, 'setup_slack_ns')
    hold_slack = figure(text, 'hold_slack_ns')

    # The detailed router's last report lists each violation it left (shorts, spacing, minimum
    # area and the like, against the technology LEF), one 'violation type' line apiece. Its log
    # must give the same number.
    drc_report = reports / '5_route_drc.rpt'
    route_log = logs / '5_2_route.log'
    if not drc_report.is_file() or not route_log.is_file():
        fail('the detailed router left no report or log')
    violations = len(re.findall(r'^\s*violation type:', drc_report.read_text(), re.M))
    counts = re.findall(r'Number of violations = (\d+)', route_log.read_text())
    if not counts:
        fail('the detailed router logged no violation count')
    if int(counts[-1]) != violations:
        fail(f'the router logged {counts[-1]} violations and reported {violations}')

    # size
    metrics = json.loads((logs / '6_report.json').read_text())
    try:
        cells = metrics['finish__design__instance__count__stdcell']
        core_area = metrics['finish__design__core__area']
    except KeyError as missing:
        fail(f'{missing} missing from the final metrics')

    print(f'setup_slack_ns = {setup_slack:.4f}')
    print(f'hold_slack_ns = {hold_slack:.4f}')
    print(f'drc_violations = {violations}')
    print(f'cells = {cells}')
    print(f'core_area_um2 = {core_area:.1f}')
    print(f'flow_minutes = {minutes:.2f}')


if __name__ == '__main__':
    main()
