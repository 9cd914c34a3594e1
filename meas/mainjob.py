# ----------------------------------------------------------------------
# mainjob.py  whole circuit at typical and its step plot
# ----------------------------------------------------------------------
import os
import subprocess
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt
import numpy as np

from meas import figures, post, waves

RUN = 'build/signoff/celer.sim.top/spec/top/tt'
STEP = 1.0
BAND_PCT = 0.1


def settling_error_pct(t, vd, step_time, stop):
    """Distance from the final value over the window, in % of the 1 V step."""
    final = figures.mean_over(t, vd, stop - 2e-9, stop)
    window = (t >= step_time) & (t <= stop)
    return t[window] - step_time, 100 * np.abs(vd[window] - final) / STEP


def main():
    print('main job: the top bench at tt (1.8 V, 27 C) in ngspice: power-up, calibration, the step at the\n'
          'calibrated code, a second reset and the step at code 0. One run of about six minutes on one core,\n'
          'silent until it ends.', flush=True)
    sim = subprocess.run(['signoff', 'sim', 'signoff/celer.toml', 'top', '--corner', 'tt', '--samples', '0'],
                         capture_output=True, text=True)
    print(sim.stdout, end='')
    if sim.returncode != 0 or 'exited with' in sim.stdout:
        sys.stderr.write(sim.stderr)
        raise SystemExit('main job: the top bench failed')
    plot(RUN, 'doc/step_tt.png')
    print('plot: doc/step_tt.png')


def plot(folder, path):
    data = waves.read(os.path.join(folder, 'top.txt'), post.TOP_NAMES)
    t, outp, outn, rst, done = data[0], data[1], data[2], data[12], data[7]
    vd = outp - outn
    _, _, _, calibrated, zero = post.step_cycles(t, data[6], done, rst, 0.9)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 6.0), dpi=100, sharex=True)
    for close, label in ((zero, 'code 0'), (calibrated, 'calibrated code')):
        start, stop = post.s2_window(close)
        step = start + post.STEP_DELAY
        window = (t > step - 3e-9) & (t < step + 40e-9)
        upper.plot((t[window] - step) * 1e9, vd[window], label=label)
        after, error = settling_error_pct(t, vd, step, stop)
        keep = after < 40e-9
        lower.semilogy(after[keep] * 1e9, np.maximum(error[keep], 1e-4), label=label)
    upper.axhline(0.5, color='grey', linewidth=0.5)
    upper.set_ylabel('outp - outn (V)')
    upper.set_title('1 V differential step, tt, core and comparators extracted (top bench)')
    upper.legend()
    upper.grid(True, linewidth=0.3)
    lower.axhline(BAND_PCT, color='black', linewidth=0.8, linestyle='--', label='0.1 % band')
    lower.axvline(30, color='grey', linewidth=0.5)
    lower.set_ylim(1e-3, 200)
    lower.set_xlabel('time after the input step (ns)')
    lower.set_ylabel('settling error (% of step)')
    lower.legend()
    lower.grid(True, which='both', linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    figure.savefig(path)


if __name__ == '__main__':
    main()
