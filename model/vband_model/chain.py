"""The three-stage chain as cascaded two-ports: cells from their simulated Y-parameters,
lines from gamma and Zc (or the ladder), couplers, trim banks and the detector. Its noise
comes from the same parts, each with its noise current correlation, as one nodal network."""

import numpy as np
import skrf

from . import ladder

Z_PORT = 50.0
K_BOLTZMANN = 1.380649e-23
T_REF = 290.0  # the noise figure's reference temperature


def kron(y, keep, drop):
    """Eliminate the nodes in drop, which carry no external current."""
    yaa = y[:, keep][:, :, keep]
    yab = y[:, keep][:, :, drop]
    yba = y[:, drop][:, :, keep]
    ybb = y[:, drop][:, :, drop]
    return yaa - yab @ np.linalg.solve(ybb, yba)


def kron_noise(y, c, keep, drop):
    """Kron reduction of Y with its short-circuit noise current correlation C.

    No external current flows at the dropped nodes, so the kept ports see
    i' = i_keep - Y_kd Y_dd^-1 i_drop, and C' = M C M^H with M = [1, -Y_kd Y_dd^-1].
    """
    n, size = y.shape[0], y.shape[-1]
    m = np.zeros((n, len(keep), size), dtype=complex)
    m[:, np.arange(len(keep)), keep] = 1
    m[:, :, drop] = -y[:, keep][:, :, drop] @ np.linalg.inv(y[:, drop][:, :, drop])
    return kron(y, keep, drop), m @ c @ np.conj(np.swapaxes(m, 1, 2))


def twiss(y, kelvin):
    """Noise current correlation of a passive network at one temperature, 2kT (Y + Y^H)."""
    return 2 * K_BOLTZMANN * kelvin * (y + np.conj(np.swapaxes(y, -1, -2)))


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
        return self._three_port(k, base_line, collector_line)[0]

    def _noise(self):
        if "noise" not in self.parts or "kelvin" not in self.parts:
            raise ValueError("the parts carry no noise correlation or temperature; "
                             "extract them with extract.extract")
        return self.parts["noise"]

    def _three_port(self, k, base_line, collector_line, noise=False):
        """(Y, C) of stage k's cell as (in, base, collector); C is None without noise.

        The lines are passive at the corner's temperature, so each adds 2kT (Y + Y^H).
        """
        d = self.design
        y = self.parts["cells"][k].copy()
        c = self._noise()["cells"][k].copy() if noise else np.zeros_like(y)
        kelvin = self.parts.get("kelvin", T_REF)
        if self.cold_ends == "short":
            keep = [IN, BASE, COLLECTOR]
            y = y[:, keep][:, :, keep]
            c = c[:, keep][:, :, keep]
            for port, length, wanted in ((1, d["base_length"][k], base_line),
                                         (2, d["collector_length"][k], collector_line)):
                if wanted:
                    line = self.line_y(length)
                    y[:, port, port] += line
                    c[:, port, port] += 4 * K_BOLTZMANN * kelvin * line.real
            return y, (c if noise else None)
        for ends, length, wanted in (((BASE, BASE_COLD), d["base_length"][k], base_line),
                                     ((COLLECTOR, COLLECTOR_COLD), d["collector_length"][k], collector_line)):
            if wanted:
                line = self.line_two_port(length)
                stamp(y, ends, line)
                stamp(c, ends, twiss(line, kelvin))
        y, c = kron_noise(y, c, [IN, BASE, COLLECTOR], [BASE_COLD, COLLECTOR_COLD])
        return y, (c if noise else None)

    def stage_y(self, k):
        """Stage k as a two-port (input coupler to collector), with its lines and trim bank."""
        return self.stage(k)[0]

    def stage(self, k, noise=False):
        """(Y, C) of stage k as a two-port; C is None without noise."""
        three, c = self._three_port(k, True, True, noise)
        if not noise:
            two = kron(three, [0, 2], [1])
            two[:, 1, 1] += self.parts["trim"]
            return two, None
        two, c = kron_noise(three, c, [0, 2], [1])
        two[:, 1, 1] += self.parts["trim"]
        c[:, 1, 1] += self._noise()["trim"]
        return two, c

    def output_network(self):
        """Output coupler into rf_out, with the detector on rf_out."""
        coupler = self.parts["coupler"].copy()
        coupler[:, 1, 1] += self.parts["detector"]
        return coupler

    # NOISE

    def noise_figure_db(self):
        """Noise figure from a 50 ohm source, referred to 290 K.

        Nodes: rf_in (0), each stage's input (1) and collector (2 to 4), rf_out (5). Every part
        is stamped with its Y and its noise current correlation C, the 50 ohm source and load
        are added, and with Z = Y^-1 the output noise is z C z^H, z the row of rf_out. Then
        F = 1 + z C z^H / (|Z_out,in|^2 4 k T0 / 50): the added noise over the source's own.
        """
        noise = self._noise()
        n = len(self.f)
        y = np.zeros((n, 6, 6), dtype=complex)
        c = np.zeros((n, 6, 6), dtype=complex)
        stamp(y, (0, 1), self.parts["input_coupler"])
        stamp(c, (0, 1), noise["input_coupler"])
        for k in range(3):
            two, two_c = self.stage(k, noise=True)
            stamp(y, (k + 1, k + 2), two)
            stamp(c, (k + 1, k + 2), two_c)
        stamp(y, (4, 5), self.output_network())
        output_c = noise["coupler"].copy()
        output_c[:, 1, 1] += noise["detector"]
        stamp(c, (4, 5), output_c)
        y[:, 0, 0] += 1 / Z_PORT
        y[:, 5, 5] += 1 / Z_PORT
        z = np.linalg.inv(y)[:, 5, :]
        added = np.einsum("fi,fij,fj->f", z, c, np.conj(z)).real
        source = np.abs(z[:, 0]) ** 2 * 4 * K_BOLTZMANN * T_REF / Z_PORT
        return 10 * np.log10(1 + added / source)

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
