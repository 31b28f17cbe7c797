#!/usr/bin/env python3
"""Run the model from a file of its parameters: a full-scale record with its SNDR, in seconds."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / 'model'), str(ROOT / 'benches')]
import channel_model  # noqa: E402
from model import sndr  # noqa: E402


def read_parameters(path):
    parameters = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith('#'):
            continue
        name, separator, value = line.partition('=')
        if not separator:
            raise SystemExit(f'{path}: cannot read the line {line!r}')
        parameters[name.strip()] = float(value)
    return parameters


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('parameters', help='lines of name = value, as the model bench prints them after param_')
    parser.add_argument('record', help='the record to write, one clock a line')
    parser.add_argument('--level-db', type=float, default=0.0)
    parser.add_argument('--quiet', action='store_true', help='device noise off')
    args = parser.parse_args()

    executable = channel_model.build(ROOT / 'build' / 'model')
    value, rails = sndr(executable, read_parameters(args.parameters), args.level_db, noise=not args.quiet,
                        record=Path(args.record).resolve())
    print(f'sndr_db = {value:.2f}')
    print(f'rail_share = {rails:.4f}')


if __name__ == '__main__':
    main()
