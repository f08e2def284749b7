# -----------------------------------------------------------------------------------------------------
# channel_sim.py   Channel decks for the trim and current benches
# -----------------------------------------------------------------------------------------------------
"""Builds and runs ngspice decks of the whole channel through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

Every current is applied at DAC, strobed into the hold capacitor by SAMPLE for 1 us every 256 us as the
controller does, and measured in hold, integrated over whole clock periods.
"""

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import charge
from spicedata import MeasurementError, read_values

ROOT = Path(__file__).resolve().parent.parent
RAMP = 0.5e-6
STRIDE = 256e-6
STROBE = 1e-6
STROBE_DELAY = 0.1e-6
EN_DELAY = STROBE_DELAY + STROBE + 0.1e-6
DOUBLE_LAYER_TAU = 200e3 * 100e-12
TRIM_VDD = 3.3
TRIM_TEMP = 27.0
TRIM_VDDD = 1.2

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
                    r"^Undefined parameter|failed!", re.M)


class SimulationError(Exception):
    pass


@dataclass
class Range:
    name: str
    clock_hz: float
    range_high: bool
    settle_periods: int
    step_periods: int
    measure_periods: int
    options: str
    full_scale: float = 1e-6

    @property
    def integrator_farads(self):
        return charge.farads_for(self.full_scale, 1.0 / self.clock_hz)


# The charge of each window comes from the integrator, so every high-range deck runs at reltol 1e-3
# (design note 35). From power-up the per-period charge is settled to five digits three periods after
# EN, and one window of two periods serves. After a 0.6 V step of the electrode's far end the charge
# still moves by 0.02 nA in the eleventh period, so a point that keeps its input settles for ten.
HIGH = Range("high", 10e6, True, 3, 10, 2, "method=gear reltol=1e-3 vntol=1e-5 klu")
LOW = Range("low", 500.0, False, 2, 2, 1, "method=gear reltol=1e-3 vntol=1e-5", 10e-12)
LOW100 = Range("low100", 100.0, False, 2, 2, 1, "method=gear reltol=1e-3 vntol=1e-5", 500e-15)
CLOCK_LEAD = 2

# A few decks at reltol 1e-3 stop with a time step too small at VREF, where a tighter step control
# passes. Such a deck runs once more at reltol 1e-4, which reads the same charge to 0.01 %. At 100 Hz
# one of the two trim decks stops at 1e-3 (in the supply ramp), at 5e-4 (at the first strobe) and with
# trtol 5, and the pair with that retry reads the half difference 0.22 % above a pair at 1e-4 in a fifth
# less time (design note 36).
RETRY_RELTOL = "1e-4"


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def corner_setting():
    """Header, netlist, run folder, supply, temperature and logic supply of the corner signoff runs."""
    env = environment()
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    return {"header": header, "netlist": env["SIGNOFF_NETLIST"], "folder": env["SIGNOFF_DIR"],
            "vdd": float(env["SIGNOFF_VDD"]), "temp": float(env["SIGNOFF_TEMP"]), "vddd": corner_vddd(header)}


def print_figures(label, compute):
    """Prints the figures that compute() returns as 'name = value', then the CPU time of every ngspice
    run as cpu_s, and returns 0. On any failure it prints nothing to stdout, says why on stderr and
    returns 1."""
    try:
        figures = compute()
    except (SimulationError, MeasurementError, OSError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.6g}")
    return 0


def header_at(text, vdd=None, temp=None, vddd=None):
    """The corner's header with its supply, temperature or logic supply replaced."""
    replacements = [(r"^\.temp\s+\S+", temp, ".temp {}"), (r"^\.param\s+vdd\s*=\s*\S+", vdd, ".param vdd={}"),
                    (r"^\.param\s+vddd\s*=\s*\S+", vddd, ".param vddd={}")]
    for pattern, value, card in replacements:
        if value is None:
            continue
        text, count = re.subn(pattern, card.format(value), text, flags=re.M)
        if count != 1:
            raise SimulationError(f"header has {count} lines for {card.split()[0]} {card.split()[1][:4]}")
    return text


def corner_vddd(text):
    match = re.search(r"^\.param\s+vddd\s*=\s*(\S+)", text, re.M)
    if not match:
        raise SimulationError("header sets no vddd")
    return float(match[1])


def _pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def schedule(inputs, band):
    """Times of every point. A new input steps DAC at the point's start and is strobed in 0.1 us later,
    and SAMPLE repeats every 256 us; a repeated input keeps the running strobes. The window measures
    whole clock periods after the settling periods, counted from the end of the strobe (for the first
    point, from EN), or after the step periods from the start of a point that keeps its input."""
    period = 1.0 / band.clock_hz
    points = []
    start = RAMP
    for index, volts in enumerate(inputs):
        strobed = index == 0 or volts != inputs[index - 1]
        ready = start + (EN_DELAY if strobed else 0.0)
        begin = ready + (band.settle_periods if strobed else band.step_periods) * period
        stop = begin + band.measure_periods * period
        points.append({"input": volts, "start": start, "stop": stop, "window": (begin, stop), "strobed": strobed})
        start = stop
    return points, period


def clock_start(enable, period, lead=CLOCK_LEAD):
    """Start of CLK: the whole period that lies lead periods before EN, or 0 when EN comes sooner."""
    return max(0, math.floor(enable / period + 1e-6) - lead) * period


def _double_layer_cards(capacitance, offset, elec_ic):
    """The double layer keeps its charge through the ramp, so both of its nodes get an .ic. It starts
    high by exp(t/(Rct*Cdl)) because it discharges through Rct until EN rises. A double layer faster than
    the time to EN would need an absurd start, and forgets any start before EN, so it starts at its
    steady value and charges again in the settling periods. Without one, dl has no state and no .ic."""
    tau = DOUBLE_LAYER_TAU if capacitance is None else 200e3 * capacitance
    cards = [] if capacitance is None else [f".param electrode_cdl={capacitance:.9g}"]
    ic = f".ic v(xel.ce)={offset:.9g}"
    if tau > 0:
        growth = math.exp((RAMP + EN_DELAY) / tau) if tau >= RAMP + EN_DELAY else 1.0
        ic += f" v(xel.dl)={offset + elec_ic * growth:.9g}"
    return cards + [ic]


def deck(header, netlist, inputs, band, vdd, vddd, ce_offsets=None, elec_ic=0.0, title="channel point run",
         double_layer=None):
    """A transient deck of the channel that prints current_K and elec_K for each input K.

    With EN low every top plate of the quad floats, so no static operating point exists, and the
    transient fallback of a failed one leaves false conductances and drops .ic. The run therefore starts
    with every node at zero (uic) and ramps the supplies. DAC and the electrode's far end follow VDDA/2
    plus an offset.
    """
    points, period = schedule(inputs, band)
    stop = points[-1]["stop"]
    edge = 1e-9
    offsets = ce_offsets or [0.0] * len(inputs)

    dac, far_end, sample = [(0.0, inputs[0])], [(0.0, offsets[0])], [(0.0, 0.0)]
    strobe = RAMP + STROBE_DELAY
    for index, point in enumerate(points):
        if index > 0:
            dac += [(point["start"], dac[-1][1]), (point["start"] + edge, point["input"])]
            far_end += [(point["start"], far_end[-1][1]), (point["start"] + edge, offsets[index])]
        if point["strobed"]:
            strobe = point["start"] + STROBE_DELAY
        while strobe + STROBE + edge < point["stop"]:
            sample += [(strobe, 0.0), (strobe + edge, vddd), (strobe + STROBE, vddd), (strobe + STROBE + edge, 0.0)]
            strobe += STRIDE
    enable = RAMP + EN_DELAY
    # With EN low the quad is parked and CLK only toggles gs_nol's input stage, so CLK starts two periods
    # before EN. The windows read the same current to six digits, and a high-range run is a third shorter.
    clock = clock_start(enable, period)

    # ngspice caps its step at tstep unless told, which would take a million steps at 500 Hz. A step cap
    # of 2 ns (a fiftieth of a period at 10 MHz) reads the charge as 1 ns does, within a tenth of every
    # high-range limit, in 13 to 17 % less time; 4 ns moved hr_rout by 2.5 MOhm (design note 36). The run
    # goes on for a fiftieth of a period after the last window, since a find at the stop time itself
    # fails where the last step lands a rounding error short of it.
    if band.range_high:
        step, step_cap = min(period / 100, 1e-9), min(period / 50, 2e-9)
    else:
        step, step_cap = period / 1000, period / 50

    lines = [f"* {title}", header, f'.include "{netlist}"',
             f'.include "{os.environ["PDK_ROOT"]}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
             f'.include "{ROOT}/benches/electrode.spice"', f'.include "{ROOT}/cells/gs_channel.spice"',
             f'.include "{ROOT}/benches/channel_env.spice"', "",
             f"Vdda     vdda     0 pwl(0 0 {RAMP:.9g} {vdd})",
             f"Vddd     vddd     0 pwl(0 0 {RAMP:.9g} {vddd})",
             f"Vddd_ctl vddd_ctl 0 pwl(0 0 {RAMP:.9g} {vddd})",
             "Ece      ce_ref   ce_offset vdda 0 0.5", f"Vce      ce_offset 0 pwl({_pwl(far_end)})",
             "Vam      elec_dut elec 0", *charge.integrator_cards("vam", "q_am", band.integrator_farads),
             "Edac     dac_src  dac_offset vdda 0 0.5", f"Vdac     dac_offset 0 pwl({_pwl(dac)})",
             f"Vsample  sample_cmd 0 pwl({_pwl(sample)})",
             f"Ven      en_cmd     0 pwl(0 0 {enable:.9g} 0 {enable + edge:.9g} {vddd})",
             f"Vclk     clk_cmd    0 pulse(0 {vddd} {clock:.9g} {edge} {edge} {period / 2 - edge:.9g} {period:.9g})",
             f"Vrange   range_cmd  0 pwl(0 0 {RAMP:.9g} {vddd if band.range_high else 0})", "",
             *_double_layer_cards(double_layer, offsets[0], elec_ic),
             f".options {band.options}",
             ".save v(elec) v(q_am)",
             f".tran {step:.9g} {stop + period / 50:.9g} 0 {step_cap:.9g} uic", "", ".control", "run"]
    for index, point in enumerate(points):
        begin, end = point["window"]
        lines += [*charge.window_cards(f"q_{index}", "q_am", band.integrator_farads, begin, end),
                  f"meas tran e_{index} avg v(elec) from={begin:.9g} to={end:.9g}",
                  f"let current_{index} = q_{index} / {end - begin:.9g}",
                  f'echo "current_{index} = $&current_{index}"',
                  f'echo "elec_{index} = $&e_{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _start(name, text, folder):
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as out, open(folder / f"{name}.err", "w") as err:
        return subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=err, text=True)


def _collect(name, process, folder):
    folder = Path(folder)
    log, err = folder / f"{name}.log", folder / f"{name}.err"
    code = process.wait()
    stdout = log.read_text()
    stderr = err.read_text()
    log.write_text(stdout + stderr)
    err.unlink()
    return code, stdout, stderr


def tighter(text):
    """The deck with reltol RETRY_RELTOL on its .options line, or None where it has no reltol to tighten."""
    tight, count = re.subn(r"^(\.options\s.*\breltol=)(\S+)", lambda match: match[1] + RETRY_RELTOL, text, flags=re.M)
    return tight if count == 1 and tight != text else None


def _finish(name, process, folder, text=None):
    """Waits for a run; returns its output, or raises SimulationError on any ngspice error. A deck that
    stopped on a time step too small runs once more with a tighter step control."""
    folder = Path(folder)
    code, stdout, stderr = _collect(name, process, folder)
    tight = tighter(text) if text is not None and "Timestep too small" in stdout + stderr else None
    if tight is not None:
        (folder / f"{name}.log").rename(folder / f"{name}.first.log")
        code, stdout, stderr = _collect(name, _start(name, tight, folder), folder)
    if code != 0 or _ERROR.findall(stdout + stderr):
        raise SimulationError(f"{name}: ngspice failed (exit {code}); see {folder / f'{name}.log'}")
    return stdout


def run(name, text, folder):
    """Runs one deck in folder; returns its log, or raises SimulationError on any ngspice error."""
    return _finish(name, _start(name, text, folder), folder, text)


def run_together(decks, folder, at_once=3):
    """Runs (name, text) decks, at_once of them at a time, one ngspice process each, and returns their
    outputs in order. Every run is waited for before the first failure is raised."""
    outputs, failures = [], []
    for first in range(0, len(decks), at_once):
        started = [(name, text, _start(name, text, folder)) for name, text in decks[first:first + at_once]]
        for name, text, process in started:
            try:
                outputs.append(_finish(name, process, folder, text))
            except SimulationError as error:
                failures.append(error)
    if failures:
        raise failures[0]
    return outputs


def _read_point(name, text, count):
    names = [f"current_{index}" for index in range(count)] + [f"elec_{index}" for index in range(count)]
    try:
        values = read_values(text, names)
    except MeasurementError as error:
        raise SimulationError(f"{name}: {error}") from None
    return values[:count], values[count:]


def measure(name, inputs, band, header, netlist, folder, vdd, vddd, split=False, **options):
    """Runs the deck and returns (currents, elec voltages), one of each per input. With split, each input
    gets its own run from power-up, a few at once, and elec_ic may be a list with one value per input."""
    if not split or len(inputs) < 2:
        text = run(name, deck(header, netlist, inputs, band, vdd, vddd, **options), folder)
        return _read_point(name, text, len(inputs))

    offsets = options.pop("ce_offsets", None) or [0.0] * len(inputs)
    charges = options.pop("elec_ic", 0.0)
    charges = charges if isinstance(charges, (list, tuple)) else [charges] * len(inputs)
    if len(offsets) != len(inputs) or len(charges) != len(inputs):
        raise SimulationError(f"{name}: {len(inputs)} inputs, {len(offsets)} offsets, {len(charges)} initial values")
    decks = [(f"{name}_{index}", deck(header, netlist, [volts], band, vdd, vddd, ce_offsets=[offsets[index]],
                                      elec_ic=charges[index], **options))
             for index, volts in enumerate(inputs)]
    currents, elec = [], []
    for (deck_name, _), text in zip(decks, run_together(decks, folder)):
        (current,), (voltage,) = _read_point(deck_name, text, 1)
        currents.append(current)
        elec.append(voltage)
    return currents, elec
