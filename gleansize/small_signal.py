import math

import numpy as np
import scipy.linalg


class NetworkError(Exception):
    pass


class Network:
    """A linear small-signal network over named nodes and one driven node, or several ports after them; every
    other net is AC ground. solve() drives a single driven node with 1 V."""

    def __init__(self, nodes, driven):
        self.ports = [driven] if isinstance(driven, str) else list(driven)
        for port in self.ports:
            if port in nodes:
                raise NetworkError(f"{port} cannot be both solved for and driven")
        self.nodes = list(nodes)
        self.driven = self.ports[0]
        self.index = {name: k for k, name in enumerate(self.nodes + self.ports)}
        size = len(self.index)
        self.conductance = np.zeros((size, size))
        self.capacitance = np.zeros((size, size))

    def _add(self, matrix, row, column, value):
        if row in self.index and column in self.index:
            matrix[self.index[row], self.index[column]] += value

    def transconductance(self, out_plus, out_minus, control_plus, control_minus, value):
        """A current of value * (v(control_plus) - v(control_minus)) from out_plus through to out_minus."""
        for out, sign in ((out_plus, 1), (out_minus, -1)):
            for control, polarity in ((control_plus, 1), (control_minus, -1)):
                self._add(self.conductance, out, control, sign * polarity * value)

    def admittance(self, first, second, conductance=0.0, capacitance=0.0):
        for matrix, value in ((self.conductance, conductance), (self.capacitance, capacitance)):
            for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1),
                                      (second, first, -1)):
                self._add(matrix, row, column, sign * value)

    def mos(self, nets, facts):
        """A transistor from its nets (d, g, s, b) and its small-signal facts in S and F.

        The gate's capacitances are reciprocal, Cgs, Cgd and Cgb, and cdb and csb are the junctions; the charge
        model's transcapacitances are left out.
        """
        d, g, s, b = (nets[k] for k in "dgsb")
        self.transconductance(d, s, g, s, facts["gm"])
        self.transconductance(d, s, b, s, facts["gmb"])
        self.admittance(d, s, conductance=facts["gds"])
        for first, second, name in ((g, s, "cgs"), (g, d, "cgd"), (g, b, "cgb"), (d, b, "cdb"), (s, b, "csb")):
            self.admittance(first, second, capacitance=facts[name])

    def solve(self, frequencies):
        """Node voltages for the 1 V drive at each frequency (Hz), one row per frequency, columns as nodes."""
        if len(self.ports) > 1:
            raise NetworkError(f"a network of the ports {', '.join(self.ports)} has no single drive")
        size = len(self.nodes)
        s = 2j * math.pi * np.atleast_1d(frequencies)[:, None, None]
        matrices = self.conductance[None] + s * self.capacitance[None]
        try:
            return np.linalg.solve(matrices[:, :size, :size], -matrices[:, :size, size:size + 1])[:, :, 0]
        except np.linalg.LinAlgError:
            raise NetworkError("the network is singular in the sweep") from None

    def voltage(self, frequencies, node):
        return self.solve(frequencies)[:, self.index[node]]

    def poles_hz(self):
        """Magnitudes of the finite natural frequencies, least first."""
        size = len(self.nodes)
        values = scipy.linalg.eigvals(-self.conductance[:size, :size], self.capacitance[:size, :size])
        finite = values[np.isfinite(values)]
        return np.sort(np.abs(finite)) / (2 * math.pi)

    def node_capacitance(self, node):
        """Every capacitance from node to any other net, the driven node and AC ground included."""
        return float(self.capacitance[self.index[node], self.index[node]])


def port_admittance(conductance, capacitance, frequencies, inner):
    """The admittance matrix of the ports of each case's network (cases, frequencies, ports, ports), its first
    inner nodes eliminated: Y = Mpp - Mpi Mii^-1 Mip with M = G + sC.

    Each case's inner network is diagonalised once, Cii^-1 Gii = V diag(lambda) V^-1, so that Y at every
    frequency is a sum over its poles. numpy's LinAlgError stands for a case that cannot be diagonalised.
    """
    block = np.s_[:, :inner, :inner]
    poles, vectors = np.linalg.eig(np.linalg.solve(capacitance[block], conductance[block]))
    inverse = np.linalg.inv(vectors)
    right_g = inverse @ np.linalg.solve(capacitance[block], conductance[:, :inner, inner:])
    right_c = inverse @ np.linalg.solve(capacitance[block], capacitance[:, :inner, inner:])
    left_g = conductance[:, inner:, :inner] @ vectors
    left_c = capacitance[:, inner:, :inner] @ vectors
    # the numerator of each pole in powers of s, cases by poles by ports by ports
    terms = [np.einsum("cak,ckb->ckab", left_g, right_g),
             np.einsum("cak,ckb->ckab", left_g, right_c) + np.einsum("cak,ckb->ckab", left_c, right_g),
             np.einsum("cak,ckb->ckab", left_c, right_c)]
    s = 2j * math.pi * np.asarray(frequencies)[None, :, None]
    weight = 1 / (poles[:, None, :] + s)
    reduced = sum(np.einsum("cfk,ckab->cfab", weight * s ** power, term) for power, term in enumerate(terms))
    ports = conductance[:, None, inner:, inner:] + s[..., None] * capacitance[:, None, inner:, inner:]
    return ports - reduced


def solved_port_admittance(conductance, capacitance, frequencies, inner):
    """port_admittance() by a solve at every frequency."""
    s = 2j * math.pi * np.asarray(frequencies)[None, :, None, None]
    matrices = conductance[:, None] + s * capacitance[:, None]
    try:
        eliminated = np.linalg.solve(matrices[:, :, :inner, :inner], matrices[:, :, :inner, inner:])
    except np.linalg.LinAlgError:
        raise NetworkError("the network is singular in the sweep") from None
    return matrices[:, :, inner:, inner:] - matrices[:, :, inner:, :inner] @ eliminated


def broken_loop(admittance):
    """The loop gain at a wire broken between two ports, from the admittance matrix of the rest of the
    circuit at those ports (..., 2, 2), port 0 the side that the loop enters and port 1 the side that
    drives it.

    Tian's double injection: a voltage source in the wire gives Tv = -v1 / v0 and a current into the
    wire Ti = i1 / i0, each current flowing into the network, and T = (Tv Ti - 1) / (Tv + Ti + 2),
    here multiplied out so that no admittance is a divisor.
    """
    y = np.asarray(admittance)
    a = y[..., 0, 0] + y[..., 1, 0]
    b = y[..., 0, 1] + y[..., 1, 1]
    c = y[..., 1, 0] + y[..., 1, 1]
    d = y[..., 0, 0] + y[..., 0, 1]
    return (a * c - b * d) / (a * d + b * c + 2 * b * d)


def loop_figures(frequencies, gain):
    """DC gain, unity-gain frequency, phase margin and gain margin of a loop gain sampled over frequency."""
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    below = np.flatnonzero(magnitude < 1)
    if magnitude[0] <= 1 or len(below) == 0:
        raise NetworkError("the loop gain has no unity-gain crossing in the sweep")
    k = below[0]
    logs = np.log(frequencies[k - 1:k + 1])
    unity = float(np.exp(np.interp(0, -np.log(magnitude[k - 1:k + 1]), logs)))
    margin = 180 + math.degrees(float(np.interp(math.log(unity), np.log(frequencies), phase)))
    turned = np.flatnonzero(phase < -math.pi)
    gain_margin = -20 * math.log10(magnitude[turned[0]]) if len(turned) else math.inf
    return {"dc_gain_db": 20 * math.log10(magnitude[0]), "gbw_mhz": unity / 1e6, "pm_deg": margin,
            "gain_margin_db": gain_margin}
