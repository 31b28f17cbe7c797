#!/usr/bin/env python3
"""Plot a calibration run of the whole channel: V2 about VCM and the trial code against time."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('run', help='the folder of one calibration run (holds search.txt)')
    parser.add_argument('output')
    parser.add_argument('--vdd', type=float, default=1.2)
    parser.add_argument('--title', default='')
    args = parser.parse_args()

    time, (release, done, *bits, v2, vcm) = measure.read_table(Path(args.run) / 'search.txt', 10)
    start = measure.crossings(time, release, args.vdd / 2)[0] - 50e-9
    shown = time >= start
    code = measure.state_from_bits([bit[shown] for bit in bits], args.vdd / 2)
    microseconds = (time[shown] - start) * 1e6 - 0.05

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4), dpi=100, sharex=True)
    upper.plot(microseconds, (v2[shown] - vcm[shown]) * 1e3, linewidth=0.6, color='tab:blue')
    upper.set_ylabel('V2 - VCM (mV)')
    upper.grid(alpha=0.3)
    lower.step(microseconds, code, where='post', linewidth=0.8, color='tab:red', label='C_C code')
    lower.step(microseconds, (done[shown] > args.vdd / 2) * 63, where='post', linewidth=0.6, color='tab:gray',
               label='CAL_DONE')
    lower.set_ylabel('code')
    lower.set_xlabel('time after RST_N release (us)')
    lower.set_ylim(-2, 66)
    lower.legend(fontsize=7, loc='upper right')
    lower.grid(alpha=0.3)
    if args.title:
        upper.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == '__main__':
    main()
