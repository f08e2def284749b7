#!/usr/bin/env python3
# -----------------------------------------------------------------------------------------------------
# plot_curves.py   Datasheet curves from the recorded sweeps
# -----------------------------------------------------------------------------------------------------
"""plot_curves.py [CURVE ...] draws doc/curve_CURVE.png from doc/records/. Needs matplotlib."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records"
VREF = 1.65
FULL_SCALE_UA = 1.0


def read(name):
    path = RECORDS / f"{name}.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def column(rows, key, where=None):
    return [float(row[key]) for row in rows if where is None or where(row)]


def figure(title):
    fig, axis = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.4)
    axis.tick_params(labelsize=8)
    return fig, axis


def save(fig, name):
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / f"curve_{name}.png")
    plt.close(fig)


# -----------------------------------------------------------------------------------------------------
# curves
# -----------------------------------------------------------------------------------------------------

def transfer():
    fig, axis = figure("Transfer at 10 MHz, tt, untrimmed")
    errors = axis.twinx()
    if (RECORDS / "transfer_model.csv").is_file():
        rows = read("transfer_model")
        volts = column(rows, "input_v")
        current = [1e6 * value for value in column(rows, "current_a")]
        axis.plot(volts, current, color="tab:blue", linewidth=1, label="model, 101 points")
        line = [current[0] + (current[-1] - current[0]) * (v - volts[0]) / (volts[-1] - volts[0]) for v in volts]
        errors.plot(volts, [100 * (c - l) / FULL_SCALE_UA for c, l in zip(current, line)], color="tab:blue",
                    linestyle=":", linewidth=1)
    rows = read("transfer")
    volts, current = column(rows, "input_v"), column(rows, "current_ua")
    axis.plot(volts, current, "o", color="tab:red", markersize=3, label="extracted core, 9 points")
    line = [current[0] + (current[-1] - current[0]) * (v - volts[0]) / (volts[-1] - volts[0]) for v in volts]
    errors.plot(volts, [100 * (c - l) / FULL_SCALE_UA for c, l in zip(current, line)], "s--", color="tab:red",
                markersize=3, linewidth=0.8)
    axis.set_xlabel("V(HOLD) - VREF (V)", fontsize=8)
    axis.set_ylabel("I(ELEC) (uA)", fontsize=8)
    errors.set_ylabel("distance from end-point line (% of 1 uA, dashed)", fontsize=7)
    errors.tick_params(labelsize=8)
    axis.legend(fontsize=7, loc="upper left")
    save(fig, "transfer")


def rout_elec():
    rows = read("rout_elec")
    elec = [v - VREF for v in column(rows, "elec_v")]
    current = column(rows, "current_ua")
    fig, axis = figure("Output current against V(ELEC), +0.5 V at 10 MHz, tt, extracted core")
    axis.plot(elec, [1e3 * (c - current[3]) for c in current], "o-", color="tab:red", markersize=3)
    axis.set_xlabel("V(ELEC) - VREF (V)", fontsize=8)
    axis.set_ylabel("I(ELEC) - I at VREF (nA)", fontsize=8)
    for index in range(len(elec) - 1):
        rout = float(rows[index]["rout_to_next_mohm"])
        axis.annotate(f"{abs(rout):.0f}", ((elec[index] + elec[index + 1]) / 2,
                      1e3 * ((current[index] + current[index + 1]) / 2 - current[3])), fontsize=6,
                      textcoords="offset points", xytext=(0, 6), ha="center")
    axis.text(0.02, 0.95, "labels: |Rout| between points (MOhm)", transform=axis.transAxes, fontsize=7,
              va="top")
    save(fig, "rout_elec")


def hold_droop():
    rows = read("hold_droop")
    fig, axis = figure("Hold droop over 256 us against temperature, schematic")
    for corner, colour in (("tt", "tab:blue"), ("ff_hot", "tab:red")):
        where = lambda row, corner=corner: row["corner"] == corner  # noqa: E731
        label = "tt, 3.3 V" if corner == "tt" else "ff, 3.6 V"
        axis.plot(column(rows, "temp_c", where), column(rows, "droop_mv", where), "o-", color=colour,
                  markersize=3, label=label)
    axis.set_xlabel("temperature (C)", fontsize=8)
    axis.set_ylabel("droop (mV), limit 1 mV", fontsize=8)
    axis.legend(fontsize=7)
    save(fig, "hold_droop")


def clock():
    rows = read("clock_model")
    fig, axis = figure("Current against CLK, +-0.5 V, tt parameters, model")
    for sign, colour in ((0.5, "tab:blue"), (-0.5, "tab:red")):
        where = lambda row, sign=sign: float(row["input_v"]) == sign  # noqa: E731
        axis.plot([value / 1e6 for value in column(rows, "clock_hz", where)],
                  [1e6 * value for value in column(rows, "current_a", where)], "o-", color=colour, markersize=3,
                  label=f"V(HOLD) - VREF = {sign:+.1f} V")
    axis.set_xlabel("f(CLK) (MHz)", fontsize=8)
    axis.set_ylabel("I(ELEC) (uA)", fontsize=8)
    axis.legend(fontsize=7)
    save(fig, "clock")


def first_periods():
    rows = read("first_periods")
    fig, axis = figure("Charge per CLK period after EN / mean of periods 20-29, 10 MHz, tt\n"
                       "extracted core (bench first_periods) and model (first_tb.sv)")
    styles = {("extracted_core", 0.5): ("o-", "tab:red"), ("extracted_core", -0.5): ("s-", "tab:blue"),
              ("model", 0.5): ("--", "tab:red"), ("model", -0.5): (":", "tab:blue")}
    for (source, sign), (style, colour) in styles.items():
        where = lambda row, source=source, sign=sign: (row["source"] == source  # noqa: E731
                                                       and float(row["input_v"]) == sign)
        name = "extracted core" if source == "extracted_core" else "model"
        axis.plot(column(rows, "period", where), column(rows, "fraction", where), style, color=colour,
                  markersize=3, linewidth=1, label=f"{name}, {sign:+.1f} V")
    axis.axhline(1.0, color="grey", linewidth=0.6)
    axis.set_xlabel("CLK period after EN", fontsize=8)
    axis.set_ylabel("charge / settled charge", fontsize=8)
    axis.legend(fontsize=7)
    save(fig, "first_periods")


def model_temp_supply():
    rows = read("model_temp_supply")
    fig, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100, sharey=True)
    fig.suptitle("Model gain error (solid) and I0 (dashed), 10 MHz, tt, with parameters from the\n"
                 "block runs of bench model_point at each point", fontsize=9)
    currents = column(rows, "i0_na")
    margin = 0.1 * (max(currents) - min(currents)) + 0.05
    for axis, sweep, key, label in ((axes[0], "temp", "temp_c", "temperature (C), 3.3 V"),
                                    (axes[1], "vdd", "vdd_v", "VDDA (V), 27 C")):
        right = sweep == "vdd"
        where = lambda row, sweep=sweep: row["sweep"] == sweep  # noqa: E731
        axis.plot(column(rows, key, where), column(rows, "gain_err_pct", where), "o-", color="tab:red",
                  markersize=3)
        offsets = axis.twinx()
        offsets.plot(column(rows, key, where), column(rows, "i0_na", where), "s--", color="tab:blue",
                     markersize=3)
        offsets.set_ylim(min(currents) - margin, max(currents) + margin)
        axis.grid(True, linewidth=0.4)
        axis.tick_params(labelsize=8)
        offsets.tick_params(labelsize=8, labelright=right)
        axis.set_xlabel(label, fontsize=8)
        if right:
            offsets.set_ylabel("I0 at 0 V (nA), dashed", fontsize=8)
    axes[0].set_ylabel("gain error against 2 uS (%)", fontsize=8)
    save(fig, "model_temp_supply")


def electrode():
    rows = read("electrode")
    fig, axis = figure("Gain error against the double layer, +-0.5 V at 10 MHz, extracted core")
    # the load without a double layer sits a decade below the smallest one
    least = min(value for value in column(rows, "cdl_pf") if value > 0)
    place = lambda value: value if value > 0 else least / 10  # noqa: E731
    for corner, colour in (("tt", "tab:blue"), ("ss_cold", "tab:red")):
        where = lambda row, corner=corner: row["corner"] == corner  # noqa: E731
        loads = [place(value) for value in column(rows, "cdl_pf", where)]
        trimmed = [max(abs(plus), abs(minus)) for plus, minus in
                   zip(column(rows, "trimmed_plus_pct", where), column(rows, "trimmed_minus_pct", where))]
        axis.plot(loads, column(rows, "gain_err_pct", where), "o-", color=colour, markersize=3,
                  label=f"{corner}, untrimmed gain error")
        axis.plot(loads, trimmed, "s--", color=colour, markersize=3, linewidth=0.8,
                  label=f"{corner}, |error| after the 100 pF trim")
    axis.axhline(2.0, color="grey", linewidth=0.6)
    axis.set_xscale("log")
    ticks = sorted({place(value) for value in column(rows, "cdl_pf")})
    axis.set_xticks(ticks)
    axis.set_xticklabels(["none" if tick < least else f"{tick:g}" for tick in ticks])
    axis.set_xlabel("Cdl (pF), Rs 1 kOhm, Rct 200 kOhm", fontsize=8)
    axis.set_ylabel("error (%), grey line 2 %", fontsize=8)
    axis.legend(fontsize=6)
    save(fig, "electrode")


CURVES = {"clock": clock, "transfer": transfer, "rout_elec": rout_elec, "hold_droop": hold_droop,
          "first_periods": first_periods, "model_temp_supply": model_temp_supply,
          "electrode": electrode}


def main(argv):
    names = argv[1:] or list(CURVES)
    status = 0
    for name in names:
        try:
            CURVES[name]()
            print(f"doc/curve_{name}.png")
        except (OSError, KeyError, ValueError) as error:
            print(f"{name}: not drawn, {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
