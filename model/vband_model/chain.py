"""The three-stage chain as cascaded two-ports: cells from their simulated Y-parameters,
lines from gamma and Zc (or the ladder), couplers, trim banks and the detector."""

import numpy as np
import skrf

from . import ladder

Z_PORT = 50.0


def kron(y, keep, drop):
    """Eliminate the nodes in drop, which carry no external current."""
    yaa = y[:, keep][:, :, keep]
    yab = y[:, keep][:, :, drop]
    yba = y[:, drop][:, :, keep]
    ybb = y[:, drop][:, :, drop]
    return yaa - yab @ np.linalg.solve(ybb, yba)


def driving_point(y, port, terminations):
    """Admittance into one port with the others loaded by the given admittances."""
    n = y.shape[-1]
    others = [k for k in range(n) if k != port]
    loaded = y.copy()
    for k, y_term in terminations.items():
        loaded[:, k, k] += y_term
    reduced = kron(loaded, [port], others)
    return reduced[:, 0, 0]


def abcd_from_y(y):
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    a = np.empty_like(y)
    a[:, 0, 0] = -y22 / y21
    a[:, 0, 1] = -1 / y21
    a[:, 1, 0] = -(y11 * y22 - y12 * y21) / y21
    a[:, 1, 1] = -y11 / y21
    return a


def stamp(y, nodes, two_port):
    """Add a two-port between two nodes of a Y matrix, in place."""
    for i, a in enumerate(nodes):
        for j, b in enumerate(nodes):
            y[:, a, b] += two_port[:, i, j]


# cell ports, as the extraction places them
IN, BASE, BASE_COLD, COLLECTOR, COLLECTOR_COLD = range(5)


class Chain:
    """Stage k: cell Y (ports above), base line, collector line and trim bank.

    With cold_ends="network" each line runs from its hot node to the cell's bypass network,
    as in the circuit. With "short" the cold ends are grounded, which is the shorted line
    of the wave analysis.
    """

    def __init__(self, parts, design, line_model="continuous", cold_ends="network"):
        if cold_ends not in ("network", "short"):
            raise ValueError(f"cold_ends is network or short, not {cold_ends!r}")
        self.parts = parts
        self.design = design
        self.f = parts["f"]
        self.line_model = line_model
        self.cold_ends = cold_ends

    def line_y(self, length):
        """Input admittance of a shorted line."""
        d = self.design
        if self.line_model == "ladder":
            return ladder.ladder_input_admittance(self.f, d["z0"], length, d["eps_eff"], d["q"])
        return ladder.line_input_admittance(self.f, d["z0"], length, d["eps_eff"], d["q"])

    def line_two_port(self, length):
        d = self.design
        if self.line_model == "ladder":
            return ladder.ladder_two_port(self.f, d["z0"], length, d["eps_eff"], d["q"])
        return ladder.line_two_port(self.f, d["z0"], length, d["eps_eff"], d["q"])

    def three_port(self, k, base_line=False, collector_line=False):
        """Stage k's cell as (in, base, collector), with the lines asked for."""
        d = self.design
        y = self.parts["cells"][k].copy()
        if self.cold_ends == "short":
            y = y[:, [IN, BASE, COLLECTOR]][:, :, [IN, BASE, COLLECTOR]]
            if base_line:
                y[:, 1, 1] += self.line_y(d["base_length"][k])
            if collector_line:
                y[:, 2, 2] += self.line_y(d["collector_length"][k])
            return y
        if base_line:
            stamp(y, (BASE, BASE_COLD), self.line_two_port(d["base_length"][k]))
        if collector_line:
            stamp(y, (COLLECTOR, COLLECTOR_COLD), self.line_two_port(d["collector_length"][k]))
        return kron(y, [IN, BASE, COLLECTOR], [BASE_COLD, COLLECTOR_COLD])

    def stage_y(self, k):
        """Stage k as a two-port (input coupler to collector), with its lines and trim bank."""
        two = kron(self.three_port(k, base_line=True, collector_line=True), [0, 2], [1])
        two[:, 1, 1] += self.parts["trim"]
        return two

    def output_network(self):
        """Output coupler into rf_out, with the detector on rf_out."""
        coupler = self.parts["coupler"].copy()
        coupler[:, 1, 1] += self.parts["detector"]
        return coupler

    def abcd(self):
        a = abcd_from_y(self.parts["input_coupler"])
        for k in range(3):
            a = a @ abcd_from_y(self.stage_y(k))
        return a @ abcd_from_y(self.output_network())

    def network(self):
        frequency = skrf.Frequency.from_f(self.f, unit="hz")
        return skrf.Network(frequency=frequency, a=self.abcd(), z0=Z_PORT)

    # NODE ADMITTANCES, EACH WITHOUT ITS OWN LINE

    def _source_admittance(self, k):
        """Admittance that stage k's input coupler looks back into."""
        a = abcd_from_y(self.parts["input_coupler"])
        for j in range(k):
            a = a @ abcd_from_y(self.stage_y(j))
        # output admittance of the cascade with a 50 ohm source
        A, B, C, D = a[:, 0, 0], a[:, 0, 1], a[:, 1, 0], a[:, 1, 1]
        z_out = (D * Z_PORT + B) / (C * Z_PORT + A)
        return 1 / z_out

    def _load_admittance(self, k):
        """Admittance that stage k's collector sees beyond its own line and trim bank."""
        a = None
        for j in range(k + 1, 3):
            stage = abcd_from_y(self.stage_y(j))
            a = stage if a is None else a @ stage
        out = abcd_from_y(self.output_network())
        a = out if a is None else a @ out
        A, B, C, D = a[:, 0, 0], a[:, 0, 1], a[:, 1, 0], a[:, 1, 1]
        return (C * Z_PORT + D) / (A * Z_PORT + B)

    def base_node(self, k):
        """Device and source admittances at stage k's base, without its base line."""
        y = self.three_port(k, collector_line=True)
        collector = self.parts["trim"] + self._load_admittance(k)
        device = driving_point(y, 1, {0: np.zeros(len(self.f)), 2: collector})
        total = driving_point(y, 1, {0: self._source_admittance(k), 2: collector})
        return device, total - device

    def collector_node(self, k):
        """Everything on stage k's collector but its collector line."""
        y = self.three_port(k, base_line=True)
        own = driving_point(y, 2, {0: self._source_admittance(k)})
        return own + self.parts["trim"] + self._load_admittance(k)
