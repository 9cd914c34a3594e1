# ----------------------------------------------------------------------
# mainjob.py  whole circuit at typical and its step plot
# ----------------------------------------------------------------------
import os
import subprocess
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt

from meas import post, waves

RUN = 'build/signoff/celer.sim.top/spec/top/tt'


def main():
    sim = subprocess.run(['signoff', 'sim', 'signoff/celer.toml', 'top', '--corner', 'tt', '--samples', '0'],
                         capture_output=True, text=True)
    print(sim.stdout, end='')
    if sim.returncode != 0 or 'exited with' in sim.stdout:
        sys.stderr.write(sim.stderr)
        raise SystemExit('main job: the top bench failed')
    data = waves.read(os.path.join(RUN, 'top.txt'), post.TOP_NAMES)
    t, outp, outn, rst, done = data[0], data[1], data[2], data[12], data[7]
    vd = outp - outn
    _, _, _, calibrated, zero = post.step_cycles(t, data[6], done, rst, 0.9)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for close, label in ((zero, 'code 0'), (calibrated, 'calibrated code')):
        step = post.s2_window(close)[0] + post.STEP_DELAY
        window = (t > step - 3e-9) & (t < step + 40e-9)
        axis.plot((t[window] - step) * 1e9, vd[window], label=label)
    axis.axhline(0.5, color='grey', linewidth=0.5)
    axis.set_xlabel('time after the input step (ns)')
    axis.set_ylabel('outp - outn (V)')
    axis.set_title('1 V differential step, tt, core and comparators extracted (top bench)')
    axis.legend()
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    os.makedirs('doc', exist_ok=True)
    figure.savefig('doc/step_tt.png')
    print('plot: doc/step_tt.png')


if __name__ == '__main__':
    main()
