"""The three-stage chain as cascaded two-ports: cells from their simulated Y-parameters,
lines from gamma and Z0 (or the ladder), couplers, trim banks and the detector."""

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


class Chain:
    """Stage k: cell Y (in, base, collector), base line, collector line and trim bank."""

    def __init__(self, parts, design, line_model="continuous"):
        self.parts = parts
        self.design = design
        self.f = parts["f"]
        self.line_model = line_model

    def line_y(self, length):
        d = self.design
        if self.line_model == "ladder":
            return ladder.ladder_input_admittance(self.f, d["z0"], length, d["eps_eff"], d["q"])
        return ladder.line_input_admittance(self.f, d["z0"], length, d["eps_eff"], d["q"])

    def stage_y(self, k):
        """Stage k as a two-port (input coupler to collector), with its lines and trim bank."""
        d = self.design
        y = self.parts["cells"][k].copy()
        y[:, 1, 1] += self.line_y(d["base_length"][k])
        two = kron(y, [0, 2], [1])
        two[:, 1, 1] += self.line_y(d["collector_length"][k]) + self.parts["trim"]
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
        d = self.design
        y = self.parts["cells"][k]
        collector = self.line_y(d["collector_length"][k]) + self.parts["trim"] + self._load_admittance(k)
        device = driving_point(y, 1, {0: np.zeros(len(self.f)), 2: collector})
        total = driving_point(y, 1, {0: self._source_admittance(k), 2: collector})
        return device, total - device

    def collector_node(self, k):
        """Everything on stage k's collector but its collector line."""
        d = self.design
        y = self.parts["cells"][k].copy()
        y[:, 1, 1] += self.line_y(d["base_length"][k])
        own = driving_point(y, 2, {0: self._source_admittance(k)})
        return own + self.parts["trim"] + self._load_admittance(k)
