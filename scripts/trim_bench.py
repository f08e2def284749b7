#!/usr/bin/env python3
# -----------------------------------------------------------------------------------------------------
# trim_bench.py   Trim, linearity, output-resistance and readback benches
# -----------------------------------------------------------------------------------------------------
"""One command per bench: trim_bench.py BENCH. Prints its figures, or nothing and exits 1 on any failure.

Trim runs at the corner's process, 3.3 V, 27 C and vddd 1.2 V; measurement runs at the corner's own
supply and temperature, which signoff sets in $SIGNOFF_HEADER.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_sim as sim  # noqa: E402
import trim  # noqa: E402
from spicedata import read_values  # noqa: E402

FULL_SCALE = 1e-6
RCT = 200e3


def _setting():
    setting = sim.corner_setting()
    setting["trim_header"] = sim.header_at(setting["header"], vdd=sim.TRIM_VDD, temp=sim.TRIM_TEMP, vddd=sim.TRIM_VDDD)
    return setting


def _trim_run(setting, inputs, band, **options):
    return sim.measure("trim", inputs, band, setting["trim_header"], setting["netlist"], setting["folder"],
                       sim.TRIM_VDD, sim.TRIM_VDDD, **options)


def _at_trim(setting):
    """The corner's supply, temperature and logic supply are those of the trim, the only lines that
    the trim header changes."""
    return (setting["vdd"], setting["temp"], setting["vddd"]) == (sim.TRIM_VDD, sim.TRIM_TEMP, sim.TRIM_VDDD)


def _corner_run(setting, inputs, band, **options):
    return sim.measure("corner", inputs, band, setting["header"], setting["netlist"], setting["folder"],
                       setting["vdd"], setting["vddd"], **options)


def _trim_and_corner(setting, inputs, band, **options):
    """Trim run and corner run of the same inputs. At the trim conditions the two decks are the same,
    so the trim run serves for both."""
    trim_values = _trim_run(setting, inputs, band, **options)
    if _at_trim(setting):
        return trim_values, trim_values
    return trim_values, _corner_run(setting, inputs, band, **options)


# -----------------------------------------------------------------------------------------------------
# high range
# -----------------------------------------------------------------------------------------------------

def _steady_charge(volts):
    """Double-layer voltage of the electrode when the input's nominal current has flowed for long."""
    return volts / 0.5 * FULL_SCALE * RCT


def hr_trim(setting):
    ic = _steady_charge(0.5)
    (trim_plus, trim_minus), _ = _trim_run(setting, [0.5, -0.5], sim.HIGH, split=True, elec_ic=[ic, -ic])
    gain, offset = trim.two_point_fit(-0.5, trim_minus, 0.5, trim_plus)
    (current,), _ = _corner_run(setting, [0.5], sim.HIGH, elec_ic=ic)
    return {"error_pct": trim.trimmed_error_pct(current, 0.5, gain, offset, FULL_SCALE),
            "current_ua": current * 1e6, "trim_gain_us": gain * 1e6, "trim_offset_na": offset * 1e9}


def hr_linearity(setting):
    inputs = [-0.5 + 0.125 * index for index in range(9)]
    # Each point runs from its own power-up with the double layer at its steady value. Strobing a new
    # input into a running loop cost twelve clocked periods a point, and left ELEC drifting.
    currents, _ = _corner_run(setting, inputs, sim.HIGH, split=True, elec_ic=[_steady_charge(volts) for volts in inputs])
    return {"nonlin_pct": trim.endpoint_nonlinearity_pct(inputs, currents, FULL_SCALE),
            "current_max_ua": currents[-1] * 1e6, "current_min_ua": currents[0] * 1e6}


def hr_rout(setting):
    # ELEC sits 1 kOhm * 1 uA plus the double layer's 0.2 V above the far end
    drop = FULL_SCALE * (RCT + 1e3)
    offsets = [-0.3 - drop, 0.3 - drop]
    currents, elec = _corner_run(setting, [0.5, 0.5], sim.HIGH, ce_offsets=offsets, elec_ic=FULL_SCALE * RCT)
    rout, sign = trim.output_resistance(elec[0], currents[0], elec[1], currents[1], resolution=1e-12)
    return {"rout_mohm": rout, "rout_sign": sign, "elec_low_v": elec[0], "elec_high_v": elec[1]}


# -----------------------------------------------------------------------------------------------------
# low range
# -----------------------------------------------------------------------------------------------------

def _low(setting, band, volts, target):
    # each sign from its own power-up, both at once, which halves the longest run of the sign-off
    ((trim_plus, trim_minus), _), ((plus, minus), _) = _trim_and_corner(setting, [volts, -volts], band, split=True)
    return {"error_pct": trim.difference_error_pct(plus, minus, trim_plus, trim_minus, target),
            "half_difference_pa": (plus - minus) / 2 * 1e12, "common_pa": (plus + minus) / 2 * 1e12,
            "at_trim_conditions": int(_at_trim(setting))}


def lr_trim(setting):
    return _low(setting, sim.LOW, 0.1, 10e-12)


def lr100_trim(setting):
    return _low(setting, sim.LOW100, 0.025, 500e-15)


# -----------------------------------------------------------------------------------------------------
# readback
# -----------------------------------------------------------------------------------------------------

RBK_POINTS = 21


def rbk_deck(header, netlist, vdd, vddd):
    low, high = vdd / 2 - 1, vdd / 2 + 1
    step = (high - low) / (RBK_POINTS - 1)
    lines = ["* readback sweep", header, f'.include "{netlist}"',
             f"Vdda vdda 0 {vdd}", f"Vddd vddd 0 {vddd}",
             "Ibias vdda ibias 5u", "Ribias vdda ibias 100meg", "Cibias vdda ibias 1p",
             "Xbias ibias vddd ib_inbuf ib_hamp ib_guard ib_rbk vdda vddd 0 gs_bias",
             "Vin in_src 0 0", "Rin in_src in 1k",
             "Xrbk in rbk rbk ib_rbk vdda 0 gs_rbk", "Crbk rbk 0 10p",
             f".dc Vin {low:.9g} {high + step / 2:.9g} {step:.9g}", ".control", "run"]
    for index in range(RBK_POINTS):
        lines += [f"let out_{index} = v(rbk)[{index}]", f"let in_{index} = v(in_src)[{index}]",
                  f'echo "out_{index} = $&out_{index}"', f'echo "in_{index} = $&in_{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _rbk_run(name, header, setting, vdd, vddd):
    text = sim.run(name, rbk_deck(header, setting["netlist"], vdd, vddd), setting["folder"])
    names = [f"in_{index}" for index in range(RBK_POINTS)] + [f"out_{index}" for index in range(RBK_POINTS)]
    values = read_values(text, names)
    return values[:RBK_POINTS], values[RBK_POINTS:]


def rbk_trim(setting):
    trim_in, trim_out = _rbk_run("trim", setting["trim_header"], setting, sim.TRIM_VDD, sim.TRIM_VDDD)
    inputs, outputs = _rbk_run("corner", setting["header"], setting, setting["vdd"], setting["vddd"])
    return {"error_mv": trim.trimmed_line_error(trim_in, trim_out, inputs, outputs) * 1e3}


def rbk_mux_deck(header, netlist, vdd, vddd):
    """The readback sweep read on the line behind a selected gate of gs_rbkmux, the other seven
    inputs at the two ends of the swing."""
    low, high = vdd / 2 - 1, vdd / 2 + 1
    step = (high - low) / (RBK_POINTS - 1)
    others = " ".join("other_high" if channel % 2 else "other_low" for channel in range(1, 8))
    lines = ["* readback sweep through the multiplexer", header, f'.include "{netlist}"',
             f"Vdda vdda 0 {vdd}", f"Vddd vddd 0 {vddd}",
             "Ibias vdda ibias 5u", "Ribias vdda ibias 100meg", "Cibias vdda ibias 1p",
             "Xbias ibias vddd ib_inbuf ib_hamp ib_guard ib_rbk vdda vddd 0 gs_bias",
             "Vin in_src 0 0", "Rin in_src in 1k",
             "Xrbk in rbk0 rbk0 ib_rbk vdda 0 gs_rbk",
             f"Vother_low other_low 0 {low:.9g}", f"Vother_high other_high 0 {high:.9g}",
             f"Xmux rbk0 {others} vddd 0 0 0 0 0 0 0 line vdda vddd 0 gs_rbkmux", "Cline line 0 10p",
             f".dc Vin {low:.9g} {high + step / 2:.9g} {step:.9g}", ".control", "run"]
    for index in range(RBK_POINTS):
        lines += [f"let out_{index} = v(line)[{index}]", f"let in_{index} = v(in_src)[{index}]",
                  f'echo "out_{index} = $&out_{index}"', f'echo "in_{index} = $&in_{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _rbk_mux_run(name, header, setting, vdd, vddd):
    text = sim.run(name, rbk_mux_deck(header, setting["netlist"], vdd, vddd), setting["folder"])
    names = [f"in_{index}" for index in range(RBK_POINTS)] + [f"out_{index}" for index in range(RBK_POINTS)]
    values = read_values(text, names)
    return values[:RBK_POINTS], values[RBK_POINTS:]


def rbk_mux_trim(setting):
    """rbk_trim with the reading taken on the multiplexer's line."""
    trim_in, trim_out = _rbk_mux_run("mux_trim", setting["trim_header"], setting, sim.TRIM_VDD, sim.TRIM_VDDD)
    inputs, outputs = _rbk_mux_run("mux_corner", setting["header"], setting, setting["vdd"], setting["vddd"])
    return {"error_mv": trim.trimmed_line_error(trim_in, trim_out, inputs, outputs) * 1e3}


BENCHES = {"hr_trim": hr_trim, "hr_linearity": hr_linearity, "hr_rout": hr_rout, "lr_trim": lr_trim,
           "lr100_trim": lr100_trim, "rbk_trim": rbk_trim}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: trim_bench.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return sim.print_figures(argv[1], lambda: BENCHES[argv[1]](_setting()))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
