#!/usr/bin/env python3
# -----------------------------------------------------------------------------------------------------
# noise_bench.py   Output current noise of the channel from .noise
# -----------------------------------------------------------------------------------------------------
"""The noise bench: input-referred noise of gs_hamp and gs_inbuf from .noise, turned into output
current at each clock and added to the sampled kT/C noise. Prints its figures, or nothing and exits 1."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_sim as sim  # noqa: E402
from spicedata import MeasurementError, read_values, read_wrdata  # noqa: E402

BOLTZMANN = 1.380649e-23
ARM = 200e-15
HOLD = 1.2e-12
STROBE_RATE = 1 / 256e-6
BAND = (0.1, 10.0)
SWEEP = (0.1, 1e9)
POINTS_PER_DECADE = 20
ARMS = 4
# weights of an offset at each amplifier's input in the output current, in units of f*C
AMP_WEIGHT = 2.0
INBUF_WEIGHT = 1.0
# Gain from the input source to the noise output. An offset gains 2 in the clocked loop, but the frozen
# loop also hangs the plate of arm A or B on N, so its gain reads about 3.2 down to 1 mHz.
AMP_GAIN = (1.8, 4.0)
INBUF_GAIN = (0.9, 1.1)
RESISTOR_CHECK = {"rppd": "w=0.5u l=20u", "rhigh": "w=0.5u l=5u", "rsil": "w=0.5u l=50u"}


@dataclass
class Clock:
    name: str
    unit: str
    scale: float
    clock_hz: float
    bias: str


CLOCKS = (Clock("hr", "pa", 1e12, 10e6, "full"), Clock("lr", "fa", 1e15, 500.0, "quarter"),
          Clock("lr100", "fa", 1e15, 100.0, "quarter"))


# -----------------------------------------------------------------------------------------------------
# arithmetic
# -----------------------------------------------------------------------------------------------------

def band_power(frequency, density, low=BAND[0], high=BAND[1]):
    """Integral of a one-sided power density (unit^2/Hz) over low..high.

    The density is taken as a power law between neighbouring points, as on log-log axes, and each piece
    is integrated exactly, so a white or a 1/f density gives its exact band power on any grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("noise spectrum has fewer than two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("noise spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("noise spectrum frequencies do not rise from above zero")
    if np.any(density <= 0):
        raise MeasurementError("noise spectrum holds a density that is not positive")
    if not 0 < low < high or frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasurementError(f"noise spectrum {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses the band")

    log_f, log_s = np.log(frequency), np.log(density)
    inner = (frequency > low) & (frequency < high)
    grid = np.concatenate(([math.log(low)], log_f[inner], [math.log(high)]))
    log_value = np.interp(grid, log_f, log_s)
    step = np.diff(grid)
    slope = np.diff(log_value) / step + 1
    start = np.exp(log_value[:-1] + grid[:-1])
    # S*f = start * exp(slope * x) over each piece of width step in ln f
    flat = np.abs(slope * step) < 1e-9
    pieces = np.where(flat, start * step, start * np.expm1(np.where(flat, 0, slope * step)) / np.where(flat, 1, slope))
    return float(np.sum(pieces))


def current_density(voltage_density, clock_hz, weight, capacitance=ARM):
    """Current noise density (A^2/Hz) of an input voltage density (V^2/Hz) reaching the output with
    weight * f * C."""
    return (weight * clock_hz * capacitance) ** 2 * np.asarray(voltage_density, dtype=float)


def arm_density(clock_hz, temp_c, arms=ARMS, capacitance=ARM):
    """White current density (A^2/Hz, one-sided) of the arms' sampled kT/C, 4kTfC for each arm."""
    if temp_c <= -273.15:
        raise ValueError(f"temperature {temp_c} C")
    return arms * 4 * BOLTZMANN * (temp_c + 273.15) * clock_hz * capacitance


def hold_density(clock_hz, temp_c, capacitance=ARM, hold=HOLD, strobe_rate=STROBE_RATE):
    """White current density (A^2/Hz) of the kT/C that each strobe leaves on the hold capacitor.

    A new independent value every 1/strobe_rate, or at every clock period when the quad samples VIN
    more slowly than that, gives a one-sided density of 2 kT/C_hold / rate.
    """
    rate = min(clock_hz, strobe_rate)
    variance = BOLTZMANN * (temp_c + 273.15) / hold
    return (clock_hz * capacitance) ** 2 * 2 * variance / rate


def folded_density(output_density, frequency, gain, clock_hz, weight, capacitance=ARM):
    """Order of the white density that the arms' sampling folds into the band from above half the
    clock: 2/f times the variance there, with the output noise referred to the input by its
    low-frequency gain."""
    variance = band_power(frequency, output_density, clock_hz / 2, frequency[-1]) / gain ** 2
    return (weight * clock_hz * capacitance) ** 2 * 2 * variance / clock_hz


# -----------------------------------------------------------------------------------------------------
# decks
# -----------------------------------------------------------------------------------------------------

SWITCH_STATES = {"p1": "vdda 0 0 vdda vdda 0 0 vdda vdda 0 0 vdda", "p2": "0 vdda vdda 0 0 vdda vdda 0 0 vdda vdda 0"}
HAMP_CASES = [(state, bias) for bias in ("full", "quarter") for state in SWITCH_STATES]
INBUF_CASES = ["full", "quarter"]


def _sweep():
    return f"dec {POINTS_PER_DECADE} {SWEEP[0]:g} {SWEEP[1]:g}"


def _noise_lines(output, source, name):
    # after a noise run the spectrum is the plot before the one current
    return [f"noise v({output}) {source} {_sweep()}", "setplot previous",
            f"wrdata {name}.txt inoise_spectrum onoise_spectrum"]


def hamp_deck(header, root, netlist, vdd, vddd):
    lines = ["* noise: gs_hamp in the frozen Howland loop", header, f'.include "{netlist}"',
             f'.include "{root}/benches/howland_case.spice"',
             "* Newton fails on N and on the floating top plates, as in hamp_ac.", ".options rshunt=1e12",
             f"Vdda vdda 0 {vdd}", f"Vddd vddd 0 {vddd}", f"Vrange_full range_full 0 {vddd}",
             "Vrange_quarter range_quarter 0 0", f"Vref_src vref_src 0 {vdd / 2}"]
    for state, bias in HAMP_CASES:
        case = f"{state}_{bias}"
        lines += [f"X{case} vdda vddd range_{bias} vref_src elec_{case} vref_{case} out_{case} vo_{case}",
                  f"+ {SWITCH_STATES[state]} howland_case",
                  f"Vout_{case} vo_{case} out_{case} 0",
                  f"Velec_{case} elec_{case} vref_{case} dc 0 ac 1"]
    lines += [".control"]
    for state, bias in HAMP_CASES:
        case = f"{state}_{bias}"
        lines += _noise_lines(f"vo_{case}", f"velec_{case}", f"hamp_{case}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def inbuf_deck(header, netlist, vdd, vddd):
    lines = ["* noise: gs_inbuf as unity follower on the hold capacitor", header, f'.include "{netlist}"',
             f"Vdda vdda 0 {vdd}", f"Vddd vddd 0 {vddd}", f"Vref vref 0 {vdd / 2}"]
    for bias in INBUF_CASES:
        lines += [f"Vrange_{bias} range_{bias} 0 {vddd if bias == 'full' else 0}",
                  f"Ichip_{bias} vdda ibias_{bias} 5u", f"Rchip_{bias} vdda ibias_{bias} 100meg noisy=0",
                  f"Cchip_{bias} vdda ibias_{bias} 1p",
                  f"Xbias_{bias} ibias_{bias} range_{bias} ib_{bias} nc_hamp_{bias} nc_guard_{bias} nc_rbk_{bias}"
                  " vdda vddd 0 gs_bias",
                  # The hold capacitor returns to the input source, which is AC ground, so the source stands
                  # in series with it. 1e15 H sets the DC level and vanishes above 1 mHz.
                  f"Vin_{bias} src_{bias} 0 dc {vdd / 2} ac 1",
                  f"Xhold_{bias} inp_{bias} src_{bias} cap_cmim w=28.2u l=28.2u",
                  f"Ldc_{bias} src_{bias} dc_{bias} 1e15", f"Rdc_{bias} dc_{bias} inp_{bias} 1meg noisy=0",
                  f"Xdut_{bias} inp_{bias} vin_{bias} vin_{bias} ib_{bias} vdda 0 gs_inbuf",
                  "* load: the channel's 3 pF to VREF, bridge and closed switch of arm C, wire",
                  f"Xload_{bias} vin_{bias} vref cap_cmim w=44.7u l=44.7u",
                  f"Xbridge_{bias} vin_{bias} vref cap_cmim w=11.55u l=11.55u",
                  f"XTn_{bias} vin_{bias} vdda top_{bias} 0 sg13_hv_nmos w=0.6u l=0.45u",
                  f"XTp_{bias} vin_{bias} 0 top_{bias} vdda sg13_hv_pmos w=1.2u l=0.4u",
                  f"Xsc_{bias} top_{bias} 0 cap_cmim w=11.55u l=11.55u",
                  f"Cwire_{bias} vin_{bias} 0 10f"]
    lines += [".control"]
    for bias in INBUF_CASES:
        lines += _noise_lines(f"vin_{bias}", f"vin_{bias}", f"inbuf_{bias}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resistor_deck(header, netlist):
    lines = ["* noise: kit resistors against 4kT/R", header, f'.include "{netlist}"']
    for name, size in RESISTOR_CHECK.items():
        lines += [f"I{name} 0 {name} dc 1n ac 1", f"X{name} {name} 0 0 {name} {size}"]
    lines += [".control", "op"]
    for name in RESISTOR_CHECK:
        lines += [f"let r_{name} = v({name}) / 1n", f'echo "r_{name} = $&r_{name}"']
    for name in RESISTOR_CHECK:
        lines += _noise_lines(name, f"i{name}", f"res_{name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------------------------------

def read_noise(path, gain, name):
    """Frequency, input-referred and output density (V^2/Hz) of a wrdata file of a noise run. The
    ratio of output to input must lie in the expected range of gain, which catches a deck whose
    source or output is not the one meant."""
    frequency, (input_density, output_density) = read_wrdata(path, 2)
    ratio = output_density[0] / input_density[0] if input_density[0] > 0 else math.inf
    low, high = gain
    if not low <= ratio <= high:
        raise MeasurementError(f"{name}: gain {ratio:.4g} at {frequency[0]:.3g} Hz, expected {low:g} to {high:g}")
    return frequency, input_density ** 2, output_density ** 2


def simulate(setting):
    header, netlist, folder = setting["header"], setting["netlist"], setting["folder"]
    vdd, vddd = setting["vdd"], setting["vddd"]
    decks = [("hamp_noise", hamp_deck(header, sim.ROOT, netlist, vdd, vddd)),
             ("inbuf_noise", inbuf_deck(header, netlist, vdd, vddd)),
             ("resistor_noise", resistor_deck(header, netlist))]
    _, _, resistor_log = sim.run_together(decks, folder, at_once=2)

    folder = Path(folder)
    spectra = {}
    for state, bias in HAMP_CASES:
        spectra[f"hamp_{state}_{bias}"] = read_noise(folder / f"hamp_{state}_{bias}.txt", AMP_GAIN, f"hamp {state} {bias}")
    for bias in INBUF_CASES:
        spectra[f"inbuf_{bias}"] = read_noise(folder / f"inbuf_{bias}.txt", INBUF_GAIN, f"inbuf {bias}")
    resistance = dict(zip(RESISTOR_CHECK, read_values(resistor_log, [f"r_{name}" for name in RESISTOR_CHECK])))
    for name in RESISTOR_CHECK:
        spectra[f"res_{name}"] = read_noise(folder / f"res_{name}.txt", (0.99 * resistance[name], 1.01 * resistance[name]),
                                             f"resistor {name}")
    return spectra, resistance


def _worst_state(spectra, bias):
    """The switch state whose amplifier noise is larger over the band."""
    cases = [spectra[f"hamp_{state}_{bias}"] for state in SWITCH_STATES]
    return max(cases, key=lambda case: band_power(case[0], case[1]))


def _at(frequency, density, point):
    return float(np.exp(np.interp(math.log(point), np.log(frequency), np.log(density))))


def _gain(spectrum):
    frequency, input_density, output_density = spectrum
    return math.sqrt(output_density[0] / input_density[0])


DENSITY_POINTS = {"0p1hz": 0.1, "1hz": 1.0, "10hz": 10.0, "100khz": 1e5}


def figures(spectra, resistance, temp_c):
    result = {}
    kt = BOLTZMANN * (temp_c + 273.15)
    width = BAND[1] - BAND[0]

    # input-referred densities
    for bias in ("full", "quarter"):
        for label, (frequency, density, _) in (("amp", _worst_state(spectra, bias)), ("inbuf", spectra[f"inbuf_{bias}"])):
            for name, point in DENSITY_POINTS.items():
                result[f"{label}_{bias}_{name}_nv"] = math.sqrt(_at(frequency, density, point)) * 1e9
            result[f"{label}_{bias}_band_uv"] = math.sqrt(band_power(frequency, density)) * 1e6

    # output current at each clock
    for clock in CLOCKS:
        amp = _worst_state(spectra, clock.bias)
        inbuf = spectra[f"inbuf_{clock.bias}"]
        # the arms sample the amplifiers' wideband noise in every phase, which folds it into the band
        folded = width * (folded_density(amp[2], amp[0], _gain(amp), clock.clock_hz, AMP_WEIGHT)
                          + folded_density(inbuf[2], inbuf[0], _gain(inbuf), clock.clock_hz, INBUF_WEIGHT))
        parts = {"amp": band_power(amp[0], current_density(amp[1], clock.clock_hz, AMP_WEIGHT)),
                 "inbuf": band_power(inbuf[0], current_density(inbuf[1], clock.clock_hz, INBUF_WEIGHT)),
                 "ktc": arm_density(clock.clock_hz, temp_c) * width,
                 "hold": hold_density(clock.clock_hz, temp_c) * width,
                 "folded": folded}
        result[f"{clock.name}_{clock.unit}"] = math.sqrt(sum(parts.values())) * clock.scale
        for part, power in parts.items():
            result[f"{clock.name}_{part}_{clock.unit}"] = math.sqrt(power) * clock.scale
        result[f"{clock.name}_ktc_density_{clock.unit}_rthz"] = math.sqrt(arm_density(clock.clock_hz, temp_c)) * clock.scale

    # kit resistors against 4kT/R
    for name in RESISTOR_CHECK:
        frequency, _, density = spectra[f"res_{name}"]
        thermal = 4 * kt * resistance[name]
        result[f"{name}_1hz_over_4ktr"] = _at(frequency, density, 1.0) / thermal
        result[f"{name}_1mhz_over_4ktr"] = _at(frequency, density, 1e6) / thermal
        result[f"{name}_kohm"] = resistance[name] / 1e3
    return result


def main(argv):
    def compute():
        setting = sim.corner_setting()
        return figures(*simulate(setting), setting["temp"])
    return sim.print_figures("noise", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
