"""Small-signal networks of lumped elements"""

from dataclasses import dataclass

import numpy as np

GROUND = "0"


class NetworkError(Exception):
    pass


@dataclass(frozen=True)
class Element:
    """R, C or L between two nodes, or G, a current gm * v(control) from node a to node b through the source."""
    kind: str
    name: str
    a: str
    b: str
    value: float
    control: tuple = ()


BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@dataclass(frozen=True)
class Noise:
    """A white noise current of psd (A^2/Hz, one-sided) from node a to node b."""
    name: str
    a: str
    b: str
    psd: float


class Network:
    def __init__(self):
        self.elements = []
        self.noises = []

    def add_noise(self, name, a, b, psd):
        if not np.isfinite(psd) or psd < 0:
            raise NetworkError(f"{name}: a noise density of {psd!r} is not possible")
        if any(noise.name == name for noise in self.noises):
            raise NetworkError(f"{name}: two noise sources have this name")
        self.noises.append(Noise(name, a, b, float(psd)))

    def add_resistor(self, name, a, b, value, kelvin):
        """A resistor with its thermal noise at kelvin."""
        self.add("R", name, a, b, value)
        self.add_noise(f"R{name}", a, b, 4 * BOLTZMANN * kelvin / value)

    def add(self, kind, name, a, b, value, control=()):
        if kind not in "RCLG" or len(kind) != 1:
            raise NetworkError(f"{name}: unknown element kind {kind!r}")
        if not np.isfinite(value) or (kind in "RL" and value <= 0) or (kind == "C" and value < 0):
            raise NetworkError(f"{name}: {kind} of {value!r} is not a positive finite value")
        if any(element.kind == kind and element.name == name for element in self.elements):
            raise NetworkError(f"{name}: two elements have this name")
        self.elements.append(Element(kind, name, a, b, float(value), tuple(control)))

    def nodes(self):
        found = []
        for element in self.elements:
            for node in (element.a, element.b, *element.control):
                if node != GROUND and node not in found:
                    found.append(node)
        return found

    def matrix(self, freq):
        """Nodes, their indices and the admittance matrix at each frequency of freq."""
        nodes = self.nodes()
        index = {name: position for position, name in enumerate(nodes)}
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        omega = 2 * np.pi * freq
        matrix = np.zeros((len(freq), len(nodes), len(nodes)), dtype=complex)

        # stamp the two-terminal admittances
        def stamp(row, column, value):
            if row != GROUND and column != GROUND:
                matrix[:, index[row], index[column]] += value

        for element in self.elements:
            if element.kind == "G":
                plus, minus = element.control
                for node_out, sign in ((element.a, 1), (element.b, -1)):
                    stamp(node_out, plus, sign * element.value)
                    stamp(node_out, minus, -sign * element.value)
                continue
            if element.kind == "R":
                admittance = np.full(len(freq), 1 / element.value, dtype=complex)
            elif element.kind == "C":
                admittance = 1j * omega * element.value
            else:
                admittance = 1 / (1j * omega * element.value)
            stamp(element.a, element.a, admittance)
            stamp(element.b, element.b, admittance)
            stamp(element.a, element.b, -admittance)
            stamp(element.b, element.a, -admittance)
        return nodes, index, matrix

    def inverse(self, freq):
        """Nodes, their indices and the impedance matrix (the inverse of the admittance matrix) at each frequency."""
        nodes, index, matrix = self.matrix(freq)
        try:
            return nodes, index, np.linalg.inv(matrix)
        except np.linalg.LinAlgError:
            raise NetworkError("the network is singular (a floating node?)") from None

    def impedance(self, node, freq):
        """Driving-point impedance from node to ground at each frequency of freq."""
        if node not in self.nodes():
            raise NetworkError(f"no element touches node {node}")
        _, index, inverse = self.inverse(freq)
        return inverse[:, index[node], index[node]]

    def transfer(self, freq, plus, minus=GROUND):
        """A function of (a, b) giving v(plus) - v(minus) for one ampere from a to b through a source."""
        nodes, index, inverse = self.inverse(freq)
        for node in (plus, minus):
            if node != GROUND and node not in index:
                raise NetworkError(f"no element touches node {node}")

        def row(node):
            return inverse[:, index[node], :] if node != GROUND else np.zeros((inverse.shape[0], len(nodes)), dtype=complex)
        out = row(plus) - row(minus)

        def of(a, b):
            # a source from a to b pushes its current into b and draws it from a
            value = np.zeros(out.shape[0], dtype=complex)
            if b != GROUND:
                value = value + out[:, index[b]]
            if a != GROUND:
                value = value - out[:, index[a]]
            return value
        return of

    def output_noise(self, freq, plus, minus=GROUND):
        """{noise source: output noise density (V^2/Hz) of v(plus) - v(minus)} at each frequency."""
        of = self.transfer(freq, plus, minus)
        return {noise.name: noise.psd * np.abs(of(noise.a, noise.b)) ** 2 for noise in self.noises}

    def spice(self):
        """The same network as SPICE element lines."""
        lines = []
        for element in self.elements:
            if element.kind == "G":
                lines.append(f"G{element.name} {element.a} {element.b} {element.control[0]} {element.control[1]} {element.value:.9g}")
            else:
                lines.append(f"{element.kind}{element.name} {element.a} {element.b} {element.value:.9g}")
        return "\n".join(lines)
