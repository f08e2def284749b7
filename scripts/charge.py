# -----------------------------------------------------------------------------------------------------
# charge.py   Charge integrator cards for ngspice decks
# -----------------------------------------------------------------------------------------------------
"""An ideal integrator on a node of its own takes the charge that the solver moved through an ammeter.

`meas tran ... integ i(V)` sums the trapezoid of the current at the solver's time points. At the edges
of a switched circuit that current is a train of spikes whose gear samples do not add up, by that rule,
to the charge that was moved, so the sum follows the step control. The integrator's capacitor is
integrated by the solver's own formula instead: F copies the ammeter's current into C, so
V(node) = charge / C. It loads nothing in the circuit.
"""

from spicedata import MeasurementError, read_values


def integrator_cards(ammeter, node, farads):
    """Element cards of an integrator on ammeter, read at node. The node has no DC path, so the deck
    must start with uic or give the node a DC path of its own."""
    if farads <= 0:
        raise ValueError("integrator capacitance must be positive")
    return [f"F{node} 0 {node} {ammeter} 1", f"C{node} {node} 0 {farads:.6g}"]


def farads_for(current, period):
    """Integrator capacitance for a range: a full-scale period moves the node by 0.1 V."""
    if current <= 0 or period <= 0:
        raise ValueError("full-scale current and period must be positive")
    return 10 * current * period


def window_cards(name, node, farads, begin, end):
    """Control lines that set {name} to the charge through the integrator from begin to end (C), and
    print it as '{name} = value'."""
    if not end > begin:
        raise ValueError(f"window of {name} ends before it begins")
    return [f"meas tran {name}_from find v({node}) at={begin:.12g}",
            f"meas tran {name}_to find v({node}) at={end:.12g}",
            f"let {name} = ({name}_to - {name}_from) * {farads:.6g}",
            f'echo "{name} = $&{name}"']


def read_charges(text, names):
    """The charges that window_cards printed under names, from an ngspice log. A window whose node
    was missing leaves its name unprinted or unparsed, which raises MeasurementError."""
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error") and "find" in line.lower():
            raise MeasurementError(f"integrator: {line.strip()}")
    return read_values(text, names)
