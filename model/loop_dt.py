# -----------------------------------------------------------------------------------------------------
# loop_dt.py   One-period map of the bridged Howland loop
# -----------------------------------------------------------------------------------------------------
"""Charge equations of the quad around a two-pole amplifier, as one linear map per clock period.

N and ELEC are charge islands. Each arm's switched capacitor carries its top-plate voltage while it is
open, adds its charge to an island when it connects, and leaves with the island's voltage. VREF, VIN and
VO are driven nodes (VO by the amplifier, whose load is inside its fitted poles). Voltages are taken
about VREF. Switch resistance is left out, since Ron*C is a few percent of a phase.
"""

from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

# state vector
X1, VO, QN, QE, TA, TB, TC, TD, U, EH = range(10)
SIZE = 10
POLE_CAP = 1e6
TOPS = {"a": TA, "b": TB, "c": TC, "d": TD}

# where each arm's top plate sits in P1 and in P2
P1 = {"a": "vref", "b": "n", "c": "vin", "d": "elec"}
P2 = {"a": "n", "b": "vo", "c": "elec", "d": "vo"}


@dataclass
class Loop:
    switched: dict                    # farad per arm, with its top-plate parasitic
    bridge: dict                      # farad per arm
    parasitic_n: float                # farad on N besides the quad's own capacitors
    parasitic_elec: float             # farad on ELEC besides the quad's own capacitors
    dc_gain: float
    pole_1: float                     # Hz
    pole_2: float                     # Hz
    clock: float                      # Hz
    gap: float = 3e-9                 # s, both phases off
    load: float = None                # ohm from ELEC to VREF; None holds ELEC at EH
    elec_load_cap: float = 0.0        # farad from ELEC to VREF with a resistive load
    phases: list = field(default=None, init=False)


def _voltage(loop, node, connected):
    """Row vector giving a node's voltage from the state, for the set of arms connected to N and ELEC."""
    row = np.zeros(SIZE)
    if node == "vref":
        return row
    if node == "vin":
        row[U] = 1
    elif node == "vo":
        row[VO] = 1
    elif node == "n":
        total = loop.bridge["a"] + loop.bridge["b"] + loop.parasitic_n + sum(
            loop.switched[arm] for arm in connected.get("n", ()))
        row[QN] = 1 / total
        row[VO] = loop.bridge["b"] / total
    elif node == "elec":
        if loop.load is None:
            row[EH] = 1
        else:
            total = loop.bridge["c"] + loop.bridge["d"] + loop.parasitic_elec + loop.elec_load_cap + sum(
                loop.switched[arm] for arm in connected.get("elec", ()))
            row[QE] = 1 / total
            row[U] = loop.bridge["c"] / total
            row[VO] = loop.bridge["d"] / total
    return row


def _islands(placement):
    connected = {"n": [], "elec": []}
    for arm, node in (placement or {}).items():
        if node in connected:
            connected[node].append(arm)
    return connected


def _flow(loop, placement, duration):
    """Matrix exponential of the continuous dynamics over one phase."""
    connected = _islands(placement)
    n = _voltage(loop, "n", connected)
    elec = _voltage(loop, "elec", connected)
    w1, w2 = 2 * np.pi * loop.pole_1, 2 * np.pi * loop.pole_2
    rate = np.zeros((SIZE, SIZE))
    rate[X1] = w1 * loop.dc_gain * (elec - n)
    rate[X1, X1] -= w1
    rate[VO, X1] += w2
    rate[VO, VO] -= w2
    if loop.load is not None:
        rate[QE] = -elec / loop.load
    return expm(rate * duration)


def _connect(loop, placement):
    step = np.eye(SIZE)
    for arm, node in placement.items():
        if node == "n":
            step[QN, TOPS[arm]] += loop.switched[arm]
        elif node == "elec" and loop.load is not None:
            step[QE, TOPS[arm]] += loop.switched[arm]
    return step


def _disconnect(loop, placement):
    connected = _islands(placement)
    step = np.eye(SIZE)
    for arm, node in placement.items():
        voltage = _voltage(loop, node, connected)
        step[TOPS[arm]] = voltage
        if node == "n":
            step[QN] -= loop.switched[arm] * voltage
        elif node == "elec" and loop.load is not None:
            step[QE] -= loop.switched[arm] * voltage
    return step


def period_map(loop):
    """The state at the end of a period as a matrix times the state at its start."""
    half = 0.5 / loop.clock - loop.gap
    if half <= 0:
        raise ValueError("gap longer than half a period")
    total = np.eye(SIZE)
    for placement in (P1, P2):
        for step in (_connect(loop, placement), _flow(loop, placement, half), _disconnect(loop, placement),
                     _flow(loop, {}, loop.gap)):
            total = step @ total
    return total


def _active(loop):
    """States that move: the held inputs never do, and QE only when ELEC is an island."""
    return [index for index in range(U) if index != QE or loop.load is not None]


def _finite_map(loop):
    """The period map, or None for a loop that grows past floating point within one period."""
    with np.errstate(over="ignore", invalid="ignore"):
        full = period_map(loop)
    return full if np.all(np.isfinite(full)) else None


def poles(loop):
    """Eigenvalues of the map over the states that move, largest magnitude first. A loop that grows
    past floating point within one period reads POLE_CAP."""
    active = _active(loop)
    full = _finite_map(loop)
    if full is None:
        return np.array([POLE_CAP])
    values = np.linalg.eigvals(full[np.ix_(active, active)])
    return values[np.argsort(-np.abs(values))]


def steady_state(loop, vin, elec):
    full = period_map(loop)
    active = _active(loop)
    state = np.zeros(SIZE)
    state[U], state[EH] = vin, elec
    drive = full[np.ix_(active, [U, EH])] @ state[[U, EH]]
    state[active] = np.linalg.solve(np.eye(len(active)) - full[np.ix_(active, active)], drive)
    return state


def settle_periods(loop, vin=0.5, elec_before=0.3, limit=1000, tolerance=1e-3):
    """Periods until VO stays within tolerance of the step after ELEC is shorted from elec_before to VREF.

    A loop that has not settled after limit periods reads limit.
    """
    if loop.load is not None:
        raise ValueError("settling is taken with ELEC held")
    full = _finite_map(loop)
    if full is None:
        return limit
    state = steady_state(loop, vin, elec_before)
    final = steady_state(loop, vin, 0.0)[VO]
    state[EH] = 0.0
    step = abs(state[VO] - final)
    if step == 0:
        return 0
    last_outside = 0
    for period in range(1, limit + 1):
        state = full @ state
        if abs(state[VO] - final) > tolerance * step:
            last_outside = period
        elif period - last_outside > 20:
            return last_outside + 1
    return limit


def elec_net_load(loop):
    """Capacitance that the quad shows at ELEC beyond what it shows at N."""
    return loop.parasitic_elec - loop.parasitic_n
