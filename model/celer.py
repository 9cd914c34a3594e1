# ----------------------------------------------------------------------
# celer.py  settling model of the amplifier and its cell
# ----------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp

BOLTZMANN = 1.380649e-23
CODES = range(16)
# the logic flags an output more than 3 % above its final value
FLAG_PCT = 3.0


# ---------------------------------------------------------------- OTA
@dataclass
class Ota:
    """Folded cascode seen from its pins, per side of the differential half circuit.

    The output current is gm0 * vid through the folding-node pole p2 and
    the booster's doublet (zero wz, pole wp), limited to islew by the
    input pair's tanh, whose knee is sharpened by the exponent knee (1
    gives the plain tanh). The output admittance is go_hi above the
    booster's pole wb and falls to go_dc below it.
    """
    gm0: float           # S, output current per volt of differential input
    p2: float            # rad/s, folding-node pole
    wz: float            # rad/s, doublet zero
    wp: float            # rad/s, doublet pole
    go_dc: float         # S, boosted output conductance
    go_hi: float         # S, output conductance above the booster's band
    wb: float            # rad/s, booster pole
    co: float            # F, output capacitance
    ci: float            # F, input capacitance per side
    islew: float         # A, largest output current per side
    noise: tuple = ()    # (f, S) input-referred differential noise, V^2/Hz
    knee: float = 1.0

    def gm(self, s):
        return self.gm0 / (1 + s / self.p2) * (1 + s / self.wz) / (1 + s / self.wp)

    def yo(self, s):
        return self.go_hi - (self.go_hi - self.go_dc) / (1 + s / self.wb) + s * self.co

    def current(self, vid):
        """Large-signal output current of the input pair's tanh."""
        x = self.gm0 * vid / self.islew
        return self.islew * np.sign(x) * np.tanh(np.abs(x) ** self.knee) ** (1 / self.knee)


# ---------------------------------------------------------------- cell
@dataclass
class Cell:
    """Cell and load admittance at one code, per side.

    Y = g0 + s c0 - s cn / (1 + s tau): the specification's -sCx/(1 +
    2sCx/gm) with the pair's source-follower loss and the devices'
    capacitances folded into cn, tau and c0.
    """
    g0: float
    c0: float
    cn: float
    tau: float

    def y(self, s):
        return self.g0 + s * self.c0 - s * self.cn / (1 + s * self.tau)


def cell_theory(f, devices, caps, driven, grounded):
    """Admittance into the driven node of a linear network, by nodal analysis.

    devices: (drain, gate, source, bulk, parameters) with gm, gmbs, gds and
    the capacitances cgs, cgd, cgb, cdb and csb. caps: (a, b, farads).
    driven: node to voltage for the differential drive, the first node
    being the one whose admittance is returned. grounded: AC ground nodes.
    """
    known = dict(driven)
    nodes = sorted({node for device in devices for node in device[:4]}
                   | {node for a, b, _ in caps for node in (a, b)})
    nodes = [node for node in nodes if node not in known and node not in grounded]
    index = {node: k for k, node in enumerate(nodes)}
    port = next(iter(driven))
    result = np.zeros(len(f), dtype=complex)

    for n, frequency in enumerate(f):
        s = 2j * np.pi * frequency
        matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
        rhs = np.zeros(len(nodes), dtype=complex)
        into_port = [0j]

        # current y * (V(plus) - V(minus)) leaving a, entering b
        def branch(a, b, y, plus, minus):
            for node, direction in ((a, 1), (b, -1)):
                for control, sign in ((plus, 1), (minus, -1)):
                    value = direction * sign * y
                    if node == port:
                        into_port.append((control, value))
                    if node not in index:
                        continue
                    if control in index:
                        matrix[index[node], index[control]] += value
                    elif control in known:
                        rhs[index[node]] -= value * known[control]

        for a, b, c in caps:
            branch(a, b, s * c, a, b)
        for drain, gate, source, bulk, p in devices:
            branch(drain, source, p['gm'], gate, source)
            branch(drain, source, p['gmbs'], bulk, source)
            branch(drain, source, p['gds'], drain, source)
            for a, b, name in ((gate, source, 'cgs'), (gate, drain, 'cgd'), (gate, bulk, 'cgb'),
                               (drain, bulk, 'cdb'), (source, bulk, 'csb')):
                branch(a, b, s * p[name], a, b)

        voltages = np.linalg.solve(matrix, rhs) if nodes else np.zeros(0)

        def voltage(node):
            if node in index:
                return voltages[index[node]]
            return known.get(node, 0.0)

        # the source delivers what leaves the port through its branches
        current = sum(value * voltage(control) for control, value in into_port[1:])
        result[n] = current / known[port]
    return result


# ---------------------------------------------------------------- loop
@dataclass
class Loop:
    """Differential half circuit of the amplifier in S2.

    The input drives cin through rin, cf closes the loop from the output
    to the summing node, and the output carries the load, the OTA and
    the cell at the chosen code.
    """
    ota: Ota
    cin: float
    cf: float
    cs: float            # summing node to ground, besides the OTA input
    rin: float
    cl: float            # load and wiring per side
    cell: Cell = None

    # -------------------------------------------------- small signal
    def matrices(self, s):
        """Nodal admittance of (xi, vs, vo) and the drive column of vi."""
        cell = self.cell.y(s) if self.cell else 0
        ci = self.ota.ci + self.cs
        y = np.array([
            [1 / self.rin + s * self.cin, -s * self.cin, 0],
            [-s * self.cin, s * (self.cin + self.cf + ci), -s * self.cf],
            [0, -s * self.cf - 2 * self.ota.gm(s), s * (self.cf + self.cl) + self.ota.yo(s) + cell]])
        drive = np.array([1 / self.rin, 0, 0])
        return y, drive

    def closed_loop(self, f):
        """Differential output over differential input."""
        out = []
        for frequency in f:
            y, drive = self.matrices(2j * np.pi * frequency)
            out.append(np.linalg.solve(y, drive)[2])
        return np.array(out)

    def loop_gain(self, f):
        """Return ratio broken at the OTA's transconductance."""
        out = []
        for frequency in f:
            s = 2j * np.pi * frequency
            y, _ = self.matrices(s)
            y[2, 1] += 2 * self.ota.gm(s)
            # unit current into the output, read at the summing node
            response = np.linalg.solve(y, np.array([0, 0, 1.0]))
            out.append(-2 * self.ota.gm(s) * response[1])
        return np.array(out)

    def noise_density(self, f):
        """Output noise density of the OTA's input-referred noise, V^2/Hz, differential."""
        nf, density = self.ota.noise
        spectrum = np.interp(np.log(f), np.log(nf), density)
        out = []
        for frequency, value in zip(f, spectrum):
            s = 2j * np.pi * frequency
            y, _ = self.matrices(s)
            # a differential source in series with the OTA input, half on each side
            response = np.linalg.solve(y, np.array([0, 0, self.ota.gm(s)]))
            out.append(abs(2 * response[2]) ** 2 * value)
        return np.array(out)

    # -------------------------------------------------- large signal
    def step(self, times, vi, t_end, start=None):
        """Differential output for a half-circuit input vi(t), from rest.

        States: xi, vs, vo, the OTA current behind the folding pole, its
        share through the doublet, the output booster's current and the
        cell's current variable.
        """
        ota, cell = self.ota, self.cell or Cell(0, 0, 0, 1e-12)
        ci = ota.ci + self.cs
        capacitance = np.array([
            [self.cin, -self.cin, 0],
            [-self.cin, self.cin + self.cf + ci, -self.cf],
            [0, -self.cf, self.cf + self.cl + ota.co + cell.c0]])
        inverse = np.linalg.inv(capacitance)
        tau = cell.tau

        ratio = ota.wp / ota.wz

        def rates(t, x):
            xi, vs, vo, folded, doublet, boost, w = x
            cell_current = (w - cell.cn * vo) / tau
            out = ratio * folded + doublet
            into = np.array([
                -(xi - np.interp(t, times, vi)) / self.rin,
                0.0,
                out - ota.go_hi * vo + boost - cell_current - cell.g0 * vo])
            dv = inverse @ into
            return [dv[0], dv[1], dv[2],
                    ota.p2 * (ota.current(2 * vs) - folded),
                    ota.wp * ((1 - ratio) * folded - doublet),
                    ota.wb * ((ota.go_hi - ota.go_dc) * vo - boost),
                    -cell_current]

        grid = np.arange(times[0] if start is None else start, t_end, 20e-12)
        solution = solve_ivp(rates, (grid[0], grid[-1]), np.zeros(7), t_eval=grid, method='LSODA',
                             max_step=50e-12, rtol=1e-7, atol=1e-10)
        if not solution.success:
            raise RuntimeError('model step: %s' % solution.message)
        return solution.t, 2 * solution.y[2]


def search(overshoot, level=FLAG_PCT):
    """The logic's binary search over overshoot(code) in %, then one code less."""
    kept = 0
    for bit in (8, 4, 2, 1):
        if overshoot(kept | bit) <= level:
            kept |= bit
    return max(kept - 1, 0)
