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


class Network:
    def __init__(self):
        self.elements = []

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

    def impedance(self, node, freq):
        """Driving-point impedance from node to ground at each frequency of freq."""
        nodes = self.nodes()
        if node not in nodes:
            raise NetworkError(f"no element touches node {node}")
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

        # drive one ampere into the node
        current = np.zeros((len(freq), len(nodes)), dtype=complex)
        current[:, index[node]] = 1
        try:
            voltages = np.linalg.solve(matrix, current[..., None])[..., 0]
        except np.linalg.LinAlgError:
            raise NetworkError(f"the network seen from {node} is singular (a floating node?)") from None
        return voltages[:, index[node]]

    def spice(self):
        """The same network as SPICE element lines."""
        lines = []
        for element in self.elements:
            if element.kind == "G":
                lines.append(f"G{element.name} {element.a} {element.b} {element.control[0]} {element.control[1]} {element.value:.9g}")
            else:
                lines.append(f"{element.kind}{element.name} {element.a} {element.b} {element.value:.9g}")
        return "\n".join(lines)
