"""Charge bookkeeping of switched-capacitor networks with complete settling."""
import numpy as np

from midstep.measure import MeasureError


class Network:
    """Capacitors between named nodes, some of which are sources of fixed voltage.

    Each event closes a set of links between nodes. Every group of linked nodes that holds a source
    takes its voltage, and every other group keeps its charge. The energy that each source delivers
    is its voltage times the charge it hands to its group, in J.
    """

    def __init__(self):
        self.index = {}
        self.capacitors = []
        self.sources = {}
        self.voltage = np.zeros(0)
        self.energy = {}
        self.charge = {}

    def node(self, name):
        if name not in self.index:
            self.index[name] = len(self.index)
            self.voltage = np.append(self.voltage, 0.0)
        return self.index[name]

    def capacitor(self, first, second, farad):
        if not farad >= 0:
            raise MeasureError(f"capacitor {first}-{second}: {farad} F is not a capacitance")
        self.capacitors.append((self.node(first), self.node(second), float(farad)))
        self._matrix = None

    def source(self, name, volts):
        self.node(name)
        self.sources[name] = float(volts)
        self.energy.setdefault(name, 0.0)
        self.charge.setdefault(name, 0.0)

    def matrix(self):
        """Capacitance matrix K, with plate charges Q = K V, in F."""
        if getattr(self, "_matrix", None) is None or self._matrix.shape[0] != len(self.index):
            size = len(self.index)
            matrix = np.zeros((size, size))
            for first, second, farad in self.capacitors:
                matrix[first, first] += farad
                matrix[second, second] += farad
                matrix[first, second] -= farad
                matrix[second, first] -= farad
            self._matrix = matrix
        return self._matrix

    def plate_charge(self):
        """Charge on every node's plates, in C."""
        return self.matrix() @ self.voltage

    def groups(self, links):
        parent = list(range(len(self.index)))

        def root(item):
            while parent[item] != item:
                parent[item] = parent[parent[item]]
                item = parent[item]
            return item

        for first, second in links:
            a, b = root(self.node(first)), root(self.node(second))
            if a != b:
                parent[a] = b
        return np.array([root(item) for item in range(len(self.index))])

    def settle(self, links):
        """Close links (pairs of node names), settle completely and book each source's charge."""
        state = (self.matrix(), np.zeros(len(self.index)))
        self.settle_between(links, state, state)

    def settle_between(self, links, before, after):
        """settle, with the plates' charges Q = K V - offset given as (K, offset) before and after."""
        old_matrix, old_offset = before
        old_charge = old_matrix @ self.voltage - old_offset
        matrix, offset = after
        label = self.groups(links)

        fixed = {}
        for name, volts in self.sources.items():
            group = label[self.index[name]]
            if group in fixed and fixed[group][1] != volts:
                raise MeasureError(f"links join sources {fixed[group][0]} and {name}")
            fixed[group] = (name, volts)

        voltage = self.voltage.copy()
        for group, (name, volts) in fixed.items():
            voltage[label == group] = volts
        free = [group for group in np.unique(label) if group not in fixed]
        if free:
            incidence = np.zeros((len(label), len(free)))
            for column, group in enumerate(free):
                incidence[label == group, column] = 1.0
            known = voltage * (~np.isin(label, free))
            system = incidence.T @ matrix @ incidence
            target = incidence.T @ (old_charge + offset - matrix @ known)
            if np.any(np.abs(np.diag(system)) == 0):
                raise MeasureError("a floating group of nodes holds no capacitance")
            voltage = known + incidence @ np.linalg.solve(system, target)

        new_charge = matrix @ voltage - offset
        for group, (name, volts) in fixed.items():
            members = label == group
            delivered = float(np.sum(new_charge[members] - old_charge[members]))
            self.charge[name] += delivered
            self.energy[name] += volts * delivered
        self.voltage = voltage

    def v(self, name):
        return float(self.voltage[self.index[name]])

    def reset_books(self):
        for name in self.energy:
            self.energy[name] = 0.0
            self.charge[name] = 0.0


def add_array(network, weights, unit, prefix=""):
    """Binary-weighted array: capacitor k of weights[k] units between {prefix}top and {prefix}b{k}."""
    for k, weight in enumerate(weights):
        network.capacitor(f"{prefix}top", f"{prefix}b{k}", weight * unit)


def conventional_energy(bits, vref=1.0, unit=1.0):
    """Mean energy from vref of a differential conventional binary-weighted DAC over every code, in J.

    Each side is an array of 2^bits units with its input sampled on the bottom plates and its top
    plate held at ground, and converts its own input (vin on one side, vref - vin on the other):
    each trial raises the next capacitor to vref, and a trial that comes out too high drops it
    back at the next one.
    """
    weights = [2 ** (bits - 1 - index) for index in range(bits)] + [1]
    total = []
    for code in range(2 ** bits):
        vin = (code + 0.5) / 2 ** bits * vref
        energy = 0.0
        for level in (vin, vref - vin):
            network = Network()
            add_array(network, weights, unit)
            network.source("gnd", 0.0)
            network.source("vref", vref)
            network.source("vin", level)
            network.settle([("top", "gnd")] + [(f"b{k}", "vin") for k in range(len(weights))])
            network.reset_books()
            state = ["gnd"] * len(weights)
            for bit in range(bits):
                state[bit] = "vref"
                network.settle(_links(state))
                if network.v("top") > 0:
                    state[bit] = "gnd"
            energy += network.energy["vref"]
        total.append(energy)
    return float(np.mean(total))


def monotonic_energy(bits, vref=1.0, unit=1.0):
    """Mean energy from vref of differential monotonic switching over every code, in J.

    Each side holds 2^(bits-1) units with the input sampled on the top plates and every bottom
    plate at vref; after each decision but the last the higher side drops one capacitor to ground.
    """
    weights = [2 ** (bits - 2 - index) for index in range(bits - 1)] + [1]
    total = []
    for code in range(2 ** bits):
        vdiff = (code + 0.5 - 2 ** (bits - 1)) / 2 ** (bits - 1) * vref
        network = Network()
        for side in "pn":
            add_array(network, weights, unit, side)
        network.source("gnd", 0.0)
        network.source("vref", vref)
        network.source("vinp", vref / 2 + vdiff / 2)
        network.source("vinn", vref / 2 - vdiff / 2)
        state = {side: ["vref"] * len(weights) for side in "pn"}
        both = lambda: _links(state["p"], "p") + _links(state["n"], "n")  # noqa: E731
        network.settle([("ptop", "vinp"), ("ntop", "vinn")] + both())
        network.reset_books()
        for bit in range(bits - 1):
            network.settle(both())
            higher = "p" if network.v("ptop") > network.v("ntop") else "n"
            state[higher][bit] = "gnd"
        network.settle(both())
        total.append(network.energy["vref"])
    return float(np.mean(total))


def _links(state, prefix=""):
    return [(f"{prefix}b{k}", source) for k, source in enumerate(state)]
