#!/usr/bin/env python3
"""Plot the spectrum of the tracking state in one model record, with the signal band marked."""
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'scripts'))
import measure  # noqa: E402

CLOCK = 200e6
BAND = (3.125e6, 6.875e6)
CYCLES = 65536


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('record', help='record.txt of one model run')
    parser.add_argument('output')
    parser.add_argument('--title', default='')
    args = parser.parse_args()

    data = np.loadtxt(args.record, ndmin=2)
    if data.shape[0] < CYCLES or data.shape[1] != 6:
        raise SystemExit(f'{args.record}: expected at least {CYCLES} clocks of six columns')
    state = data[-CYCLES:, 1]
    count = len(state)
    index = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * index / count) + 0.14128 * np.cos(4 * np.pi * index / count)
              - 0.01168 * np.cos(6 * np.pi * index / count))
    power = np.abs(np.fft.rfft((state - state.mean()) * window)) ** 2
    frequency = np.arange(len(power)) * CLOCK / count
    tone = frequency[np.argmax(power[1:]) + 1]
    value = measure.sndr_db(state, CLOCK, tone, BAND)
    level = 10 * np.log10(power / power.max() + 1e-30)

    figure, axis = plt.subplots(figsize=(7, 3.5), dpi=100)
    axis.semilogx(frequency[1:] / 1e6, level[1:], linewidth=0.5, color='tab:blue')
    axis.axvspan(BAND[0] / 1e6, BAND[1] / 1e6, color='tab:orange', alpha=0.15, label=f'band, SNDR {value:.1f} dB')
    axis.set_xlabel('frequency (MHz)')
    axis.set_ylabel('power (dB from the tone)')
    axis.set_ylim(-140, 5)
    axis.set_xlim(CLOCK / count / 1e6, CLOCK / 2e6)
    axis.legend(loc='lower left', fontsize=8)
    axis.grid(True, which='both', linewidth=0.3)
    if args.title:
        axis.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f'sndr_db = {value:.2f}')


if __name__ == '__main__':
    main()
