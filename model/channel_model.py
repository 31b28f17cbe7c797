"""Build and run the channel's real-number model in Verilator."""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / 'model' / 'bb_model.sv', ROOT / 'model' / 'kit_cells.sv', ROOT / 'rtl' / 'bb_ctrl.sv']

ORDER = 4

# every value the model reads, with its unit
PARAMETERS = {
    'r_m': 'ohm', 'l_m': 'H', 'c_m': 'F',
    'level_step': 'V', 'residual': 'F', 'dac_delay': 's', 'dac_settle': 's', 'vp_time': 's',
    'follow_order': '', **{f'follow_numerator{k}': '' for k in range(ORDER + 1)},
    **{f'follow_denominator{k}': '' for k in range(ORDER)},
    'transimpedance_order': '', **{f'transimpedance_numerator{k}': 'ohm' for k in range(ORDER + 1)},
    **{f'transimpedance_denominator{k}': '' for k in range(ORDER)},
    'stage2_gain': '', 'stage2_frequency': 'Hz', 'stage2_q': '', 'stage2_offset': 'V', 'v2_low': 'V', 'v2_high': 'V',
    'high_0': 'V', 'high_3': 'V', 'high_7': 'V', 'low_0': 'V', 'low_3': 'V', 'low_7': 'V',
    'decision_time': 's', 'regeneration': 's', 'register_delay': 's', 'logic_setup': 's',
    'tia_noise': 'A/rtHz', 'source_noise': 'A/rtHz', 'stage2_noise': 'V/rtHz',
}

# the TIA's responses are polynomials in s over this
SCALE = 2 * np.pi * 10e6


def rational(frequency, response, poles, zeros, iterations=10):
    """Coefficients, lowest power first, of N/D with D monic that fit a response, by Sanathanan-Koerner iteration."""
    s = 2j * np.pi * np.asarray(frequency) / SCALE
    weight = np.ones(len(s))
    for _ in range(iterations):
        basis = np.stack([s ** k for k in range(zeros + 1)] + [-response * s ** k for k in range(poles)], axis=1) / weight[:, None]
        goal = response * s ** poles / weight
        solution = np.linalg.lstsq(np.concatenate([basis.real, basis.imag]), np.concatenate([goal.real, goal.imag]), rcond=None)[0]
        numerator, denominator = solution[:zeros + 1], np.append(solution[zeros + 1:], 1.0)
        weight = np.abs(np.polyval(denominator[::-1], s))
    return numerator, denominator


def evaluate(numerator, denominator, frequency):
    s = 2j * np.pi * np.asarray(frequency) / SCALE
    return np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)


def fit_response(name, frequency, response, proper, top=150e6):
    """The stable fit of two to four poles with the smallest worst relative error up to `top`, as model parameters."""
    band = frequency <= top
    best = None
    for poles in range(2, ORDER + 1):
        for limit in (top, top / 1.5):
            used = frequency <= limit
            numerator, denominator = rational(frequency[used], response[used], poles, poles if proper else poles - 1)
            if np.any(np.roots(denominator[::-1]).real >= 0):
                continue
            # errors are taken relative to the response, but not below a hundredth of its peak
            floor = np.maximum(np.abs(response[band]), 0.01 * np.abs(response[band]).max())
            error = np.max(np.abs(evaluate(numerator, denominator, frequency[band]) - response[band]) / floor)
            if best is None or error < best[0]:
                best = (error, poles, numerator, denominator)
    if best is None:
        raise ValueError(f'{name}: no stable fit of two to {ORDER} poles')
    error, poles, numerator, denominator = best
    parameters = {f'{name}_order': poles}
    parameters.update({f'{name}_numerator{k}': numerator[k] if k < len(numerator) else 0.0 for k in range(ORDER + 1)})
    parameters.update({f'{name}_denominator{k}': denominator[k] if k < poles else 0.0 for k in range(ORDER)})
    return parameters, error


def build(folder):
    """Verilate the model into `folder` and return the executable."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ['verilator', '--binary', '--timing', '-O2', '--top-module', 'bb_model', '--timescale', '1ps/1fs',
               '-Wno-fatal', '-Wno-lint', '-Wno-style', '-Wno-ZERODLY', '-Wno-TIMESCALEMOD', '-Wno-SIDEEFFECT',
               '-Mdir', str(folder), '-j', '1', *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / 'verilator.log').write_text(result.stdout + result.stderr)
    executable = folder / 'Vbb_model'
    if result.returncode != 0 or not executable.exists():
        raise RuntimeError(f'the model did not build (exit {result.returncode}), see {folder / "verilator.log"}')
    return executable


def run(executable, parameters, tone, cycles, noise=False, seed=1, record=None):
    """Run the model and return the sampling instants and the tracking state of each clock.

    `tone` is (frequency, amplitude, phase in degrees, start time) of V_IN, as an ngspice SIN
    source with no offset or damping gives it. The state is sampled 4 ns after each rising edge,
    the first of which comes one clock period after time zero."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ValueError(f'the model lacks the parameters {", ".join(missing)}')
    if not all(np.isfinite(float(parameters[name])) for name in PARAMETERS):
        raise ValueError('a model parameter is not a number')
    record = Path(record or Path(executable).parent / f'record_{os.getpid()}.txt')
    frequency, amplitude, phase, start = tone
    arguments = [f'+{name}={float(parameters[name]):.9e}' for name in PARAMETERS]
    arguments += [f'+tone_frequency={frequency:.12e}', f'+tone_amplitude={amplitude:.9e}', f'+tone_phase={phase:.9e}',
                  f'+tone_start={start:.9e}', f'+cycles={int(cycles)}', f'+noise={int(bool(noise))}', f'+seed={int(seed)}',
                  f'+record={record}']
    result = subprocess.run([str(executable), *arguments], capture_output=True, text=True)
    if result.returncode != 0 or f'clocks = {int(cycles)}' not in result.stdout:
        raise RuntimeError(f'the model stopped (exit {result.returncode}): {(result.stdout + result.stderr)[-400:]}')
    data = np.loadtxt(record, ndmin=2)
    if data.shape != (int(cycles), 6):
        raise RuntimeError(f'the model wrote {data.shape[0]} clocks, not {int(cycles)}')
    late = re.search(r'late_decisions = (\d+)', result.stdout)
    return data[:, 0], data[:, 1].astype(int), {'late_decisions': int(late.group(1)) if late else -1,
                                                 'v2': data[:, 4], 'vp': data[:, 5]}
