"""Nodal admittance matrix of a small-signal network, solved with numpy."""

import numpy as np

GROUND = "0"


class NetworkError(Exception):
    pass


class Network:
    """Two-terminal admittances Y(s) and transconductances, with node "0" as ground.

    A branch of zero impedance (a coil with L and R both zero) joins its two nodes,
    because its admittance would be infinite.
    """

    def __init__(self):
        self.branches = []
        self.transconductances = []
        self.noise_sources = []
        self.joined = {}

    def node(self, name):
        while name in self.joined:
            name = self.joined[name]
        return name

    def join(self, a, b):
        a, b = self.node(a), self.node(b)
        if a == b:
            return
        if b == GROUND:
            a, b = b, a
        self.joined[b] = a

    def admittance(self, a, b, function):
        self.branches.append((a, b, function))

    def resistor(self, a, b, r):
        if not r > 0:
            raise NetworkError(f"resistor {a}-{b} of {r} ohm")
        self.admittance(a, b, lambda s: np.full_like(s, 1 / r))

    def conductance(self, a, b, g):
        self.admittance(a, b, lambda s: np.full_like(s, g))

    def capacitor(self, a, b, c):
        self.admittance(a, b, lambda s: s * c)

    def coil(self, a, b, l, r):
        """L in series with its own resistance r."""
        if l == 0 and r == 0:
            self.join(a, b)
        else:
            self.admittance(a, b, lambda s: 1 / (r + s * l))

    def transconductance(self, drain, gate, gm):
        """A current gm v(gate) drawn from drain to ground; gm may be a function of s."""
        self.transconductances.append((drain, gate, gm))

    def noise(self, a, b, density):
        """A noise current between a and b, density(f) in A^2/Hz."""
        self.noise_sources.append((a, b, density))

    def nodes(self):
        found = []
        for a, b, _ in self.branches:
            found += [a, b]
        for drain, gate, _ in self.transconductances:
            found += [drain, gate]
        for a, b, _ in self.noise_sources:
            found += [a, b]
        names = []
        for name in map(self.node, found):
            if name != GROUND and name not in names:
                names.append(name)
        return names

    def matrix(self, frequencies):
        """Y with shape (frequencies, nodes, nodes), and the node index."""
        index = {name: number for number, name in enumerate(self.nodes())}
        s = 2j * np.pi * np.asarray(frequencies, dtype=float)
        size = len(index)
        y = np.zeros((len(s), size, size), dtype=complex)

        def place(row, column, value):
            row, column = self.node(row), self.node(column)
            if row != GROUND and column != GROUND:
                y[:, index[row], index[column]] += value

        for a, b, function in self.branches:
            value = function(s)
            place(a, a, value)
            place(b, b, value)
            place(a, b, -value)
            place(b, a, -value)
        for drain, gate, gm in self.transconductances:
            place(drain, gate, gm(s) if callable(gm) else gm)
        return y, index

    def transimpedance(self, frequencies, source, output):
        """v(output) for 1 A pushed into source, at each frequency."""
        y, index = self.matrix(frequencies)
        current = np.zeros(len(index), dtype=complex)
        current[index[self.node(source)]] = 1
        voltages = np.linalg.solve(y, np.broadcast_to(current, y.shape[:2])[..., None])[..., 0]
        return voltages[:, index[self.node(output)]]

    def voltages(self, frequency, source):
        """Every node's voltage for 1 A pushed into source, at one frequency."""
        y, index = self.matrix([frequency])
        current = np.zeros(len(index), dtype=complex)
        current[index[self.node(source)]] = 1
        solved = np.linalg.solve(y[0], current)
        names = {name: solved[number] for name, number in index.items()}
        everything = set(self.joined) | set(names)
        return {name: (0 if self.node(name) == GROUND else names[self.node(name)]) for name in everything}

    def output_noise(self, frequencies, output):
        """Output noise density at output in V^2/Hz, each source's part by its index.

        One transposed solve gives v(output) for a unit current at every node."""
        frequencies = np.asarray(frequencies, dtype=float)
        y, index = self.matrix(frequencies)
        unit = np.zeros(len(index), dtype=complex)
        unit[index[self.node(output)]] = 1
        gains = np.linalg.solve(np.swapaxes(y, 1, 2), np.broadcast_to(unit, y.shape[:2])[..., None])[..., 0]

        def gain(name):
            name = self.node(name)
            return 0 if name == GROUND else gains[:, index[name]]

        parts = []
        for a, b, density in self.noise_sources:
            parts.append(np.abs(gain(a) - gain(b)) ** 2 * density(frequencies))
        return parts
