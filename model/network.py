"""Nodal equations of a small-signal network, solved one frequency at a time."""

import numpy as np


class Network:
    """Currents into nodes, with voltage sources as extra unknowns (modified nodal analysis).

    Node 'gnd' is the reference. Every element is an admittance, so the network is solved at
    one complex frequency s."""

    def __init__(self, nodes):
        self.nodes = list(nodes)
        self.sources = []
        self.entries = []
        self.injections = []

    def admittance(self, a, b, y):
        """A two-terminal element of admittance y between a and b."""
        self.transadmittance(b, a, a, b, y)

    def transadmittance(self, into, out_of, plus, minus, y):
        """A current y (v(plus) - v(minus)) that flows out of node 'out_of' and into node 'into'."""
        self.entries.append((into, out_of, plus, minus, y))

    def voltage_source(self, plus, minus, value):
        """Returns the source's index in the currents that solve() gives."""
        self.sources.append((plus, minus, value))
        return len(self.sources) - 1

    def current(self, node, value):
        """A current source of value into node."""
        self.injections.append((node, value))

    def solve(self):
        """Node voltages, and each source's current from its plus terminal through it."""
        index = {node: k for k, node in enumerate(self.nodes)}
        size = len(self.nodes) + len(self.sources)
        matrix = np.zeros((size, size), complex)
        right = np.zeros(size, complex)

        # each node row: the currents that leave it equal those injected
        for into, out_of, plus, minus, y in self.entries:
            for node, leaving in ((into, -1), (out_of, 1)):
                if node == "gnd":
                    continue
                for control, polarity in ((plus, 1), (minus, -1)):
                    if control != "gnd":
                        matrix[index[node], index[control]] += leaving * polarity * y
        for node, value in self.injections:
            if node != "gnd":
                right[index[node]] += value

        # each source: its current leaves plus, and it sets v(plus) - v(minus)
        for k, (plus, minus, value) in enumerate(self.sources):
            row = len(self.nodes) + k
            for node, sign in ((plus, 1), (minus, -1)):
                if node != "gnd":
                    matrix[index[node], row] += sign
                    matrix[row, index[node]] += sign
            right[row] = value

        solution = np.linalg.solve(matrix, right)
        voltages = {node: solution[index[node]] for node in self.nodes}
        voltages["gnd"] = 0j
        return voltages, solution[len(self.nodes):]
