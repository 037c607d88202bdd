"""Modified nodal analysis of the front ends' half circuits, in sympy or in numbers."""

from dataclasses import dataclass

import numpy as np
import sympy as sp

s = sp.Symbol("s")
GROUND = "0"

# element symbols
R1, R2, C1, C2, RD, GM, RDC = sp.symbols("R1 R2 C1 C2 R_d g_m R_dc", positive=True)
IIN = sp.Symbol("I_in")


class NodalError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    """R, C and I take two nodes; G and E take (out+, out-, control+, control-); OPAMP takes (out, in+, in-)."""

    name: str
    kind: str
    nodes: tuple
    value: object = None


def _unknowns(elements):
    nodes = []
    for element in elements:
        for node in element.nodes:
            if node != GROUND and node not in nodes:
                nodes.append(node)
    branches = [e.name for e in elements if e.kind in ("E", "OPAMP")]
    return nodes, branches


def _stamps(elements, s_value):
    """Matrix entries and source entries as (row, column, value) lists."""
    nodes, branches = _unknowns(elements)
    index = {node: i for i, node in enumerate(nodes)}
    index.update({name: len(nodes) + i for i, name in enumerate(branches)})
    matrix, rhs = [], []

    def add(row, column, value):
        if row != GROUND and column != GROUND:
            matrix.append((index[row], index[column], value))

    for element in elements:
        kind, nodes_of = element.kind, element.nodes
        if kind in ("R", "C", "Y"):
            a, b = nodes_of
            y = {"R": lambda v: 1 / v, "C": lambda v: s_value * v, "Y": lambda v: v}[kind](element.value)
            add(a, a, y), add(b, b, y), add(a, b, -y), add(b, a, -y)
        elif kind == "G":
            plus, minus, control_plus, control_minus = nodes_of
            gm = element.value
            add(plus, control_plus, gm), add(plus, control_minus, -gm)
            add(minus, control_plus, -gm), add(minus, control_minus, gm)
        elif kind == "I":
            # SPICE sense: the current leaves the source at its second node
            plus, minus = nodes_of
            if plus != GROUND:
                rhs.append((index[plus], -element.value))
            if minus != GROUND:
                rhs.append((index[minus], element.value))
        elif kind == "E":
            plus, minus, control_plus, control_minus = nodes_of
            branch = element.name
            for node, sign in ((plus, 1), (minus, -1)):
                if node != GROUND:
                    matrix.append((index[node], index[branch], sign))
                    matrix.append((index[branch], index[node], sign))
            for node, sign in ((control_plus, -1), (control_minus, 1)):
                if node != GROUND:
                    matrix.append((index[branch], index[node], sign * element.value))
        elif kind == "OPAMP":
            # nullor: the inputs sit at one voltage and the output takes any current
            out, in_plus, in_minus = nodes_of
            branch = element.name
            if out != GROUND:
                matrix.append((index[out], index[branch], 1))
            for node, sign in ((in_plus, 1), (in_minus, -1)):
                if node != GROUND:
                    matrix.append((index[branch], index[node], sign))
        else:
            raise NodalError(f"{element.name}: unknown element kind {kind!r}")
    return len(index), index, matrix, rhs


def solve_symbolic(elements):
    """Every node voltage as a sympy expression in s and the element values."""
    size, index, matrix, rhs = _stamps(elements, s)
    a = sp.zeros(size, size)
    b = sp.zeros(size, 1)
    for row, column, value in matrix:
        a[row, column] += value
    for row, value in rhs:
        b[row] += value
    x = a.LUsolve(b)
    return {name: x[i] for name, i in index.items()}


def transfer_symbolic(elements, output, source=IIN):
    """Output over source as numerator and denominator polynomials in s."""
    expression = sp.cancel(sp.together(solve_symbolic(elements)[output] / source))
    numerator, denominator = sp.fraction(expression)
    return sp.Poly(sp.expand(numerator), s), sp.Poly(sp.expand(denominator), s)


def solve_numeric(elements, freq_hz):
    """Node voltages at each frequency for numeric element values: {node: complex array}."""
    freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    columns = None
    for k, f in enumerate(freq_hz):
        size, index, matrix, rhs = _stamps(elements, 2j * np.pi * f)
        a = np.zeros((size, size), dtype=complex)
        b = np.zeros(size, dtype=complex)
        for row, column, value in matrix:
            a[row, column] += complex(value)
        for row, value in rhs:
            b[row] += complex(value)
        try:
            x = np.linalg.solve(a, b)
        except np.linalg.LinAlgError as exc:
            raise NodalError(f"the nodal matrix is singular at {f:g} Hz") from exc
        if columns is None:
            columns = {name: np.zeros(len(freq_hz), dtype=complex) for name in index}
        for name, i in index.items():
            columns[name][k] = x[i]
    return columns
