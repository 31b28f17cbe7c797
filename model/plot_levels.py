#!/usr/bin/env python3
"""Plot the model's SNDR against the input level, with and without its device noise."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / 'model'), str(ROOT / 'benches')]
import channel_model  # noqa: E402
from model import sndr  # noqa: E402
from simulate import read_parameters  # noqa: E402

LEVELS_DB = [-30, -24, -18, -12, -9, -6, -3, -1, 0, 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('parameters', help='lines of name = value, as make model-parameters writes them')
    parser.add_argument('output')
    parser.add_argument('--title', default='')
    args = parser.parse_args()

    parameters = read_parameters(args.parameters)
    executable = channel_model.build(ROOT / 'build' / 'model')
    noisy = [sndr(executable, parameters, level)[0] for level in LEVELS_DB]
    quiet = [sndr(executable, parameters, level, noise=False)[0] for level in LEVELS_DB]
    for level, with_noise, without in zip(LEVELS_DB, noisy, quiet):
        print(f'{level:+d} dBFS: {with_noise:.2f} dB, {without:.2f} dB without device noise')

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(LEVELS_DB, noisy, 'o-', color='tab:blue', label='with device noise')
    axis.plot(LEVELS_DB, quiet, 's--', color='tab:gray', label='device noise off')
    axis.axhline(44, color='tab:red', linewidth=0.8, label='44 dB')
    axis.set_xlabel('input level (dBFS, full scale 3.5 DAC levels at V_IN)')
    axis.set_ylabel('SNDR in 3.125 to 6.875 MHz (dB)')
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc='lower right')
    if args.title:
        axis.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == '__main__':
    main()
