# -----------------------------------------------------------------------------------------------------
# test_channel_sim.py   Deck schedule, header edits and value reading
# -----------------------------------------------------------------------------------------------------
import pytest

import channel_sim as sim
import trim_bench
from spicedata import MeasurementError, read_values

HEADER = "* tt\n.lib models mos_tt\n.option seed=1\n.temp 70\n.param vdd=3.6\n.param vddd=1.32\n"


def test_header_at_replaces_supply_and_temperature():
    text = sim.header_at(HEADER, vdd=3.3, temp=27, vddd=1.2)
    assert ".temp 27" in text and ".param vdd=3.3" in text and ".param vddd=1.2" in text
    assert ".temp 70" not in text and "vdd=3.6" not in text
    assert sim.corner_vddd(HEADER) == 1.32


def test_header_without_temperature_fails():
    with pytest.raises(sim.SimulationError):
        sim.header_at("* tt\n.param vdd=3.3\n", temp=27)
    with pytest.raises(sim.SimulationError):
        sim.corner_vddd("* tt\n.param vdd=3.3\n")


def test_windows_are_whole_periods_after_settling():
    points, period = sim.schedule([0.5, -0.5], sim.HIGH)
    assert period == pytest.approx(100e-9)
    for point in points:
        begin, end = point["window"]
        assert (end - begin) / period == pytest.approx(sim.HIGH.measure_periods)
        # a new input first waits for its strobe, and the first strobe ends before EN
        assert point["strobed"]
        extra = sim.EN_DELAY / period
        assert (begin - point["start"]) / period == pytest.approx(sim.HIGH.settle_periods + extra)
        assert (point["start"] / period) == pytest.approx(round(point["start"] / period))
    assert points[0]["window"][0] > sim.RAMP + sim.STROBE_DELAY + sim.STROBE
    assert points[1]["start"] == pytest.approx(points[0]["stop"])


def test_low_range_strobes_every_256_us():
    text = sim.deck("* header", "cells.spice", [0.1, -0.1], sim.LOW, 3.3, 1.2)
    sample = next(line for line in text.splitlines() if line.startswith("Vsample"))
    times = [float(word) for word in sample.split("(")[1].rstrip(")").split()[0::2]]
    rises = times[1::4]
    # each point settles one 2 ms period after its strobe and measures two
    assert len(rises) == 24 + 24
    assert rises[1] - rises[0] == pytest.approx(256e-6)
    assert rises[0] == pytest.approx(sim.RAMP + sim.STROBE_DELAY)
    assert rises[24] == pytest.approx(sim.RAMP + 6e-3 + sim.EN_DELAY + sim.STROBE_DELAY)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_clock_starts_two_whole_periods_before_enable():
    assert sim.clock_start(1.7e-6, 100e-9) == pytest.approx(1.5e-6)
    assert sim.clock_start(1.75e-6, 100e-9) == pytest.approx(1.5e-6)
    assert sim.clock_start(1.7e-6, 2e-3) == 0
    assert sim.clock_start(0.15e-6, 100e-9) == 0

    def clock_delay(band):
        line = next(line for line in sim.deck("* header", "cells.spice", [0.5], band, 3.3, 1.2).splitlines()
                    if line.startswith("Vclk"))
        return float(line.split("(")[1].split()[2])

    enable = sim.RAMP + sim.EN_DELAY
    assert enable - clock_delay(sim.HIGH) == pytest.approx(2 * 100e-9)
    assert clock_delay(sim.LOW) == 0


def test_repeated_input_keeps_the_strobe_grid():
    points, period = sim.schedule([0.5, 0.5], sim.HIGH)
    assert points[0]["strobed"] and not points[1]["strobed"]
    assert points[1]["window"][0] - points[1]["start"] == pytest.approx(sim.HIGH.step_periods * period)
    text = sim.deck("* header", "cells.spice", [0.5, 0.5], sim.HIGH, 3.3, 1.2, ce_offsets=[-0.5, 0.1])
    sample = next(line for line in text.splitlines() if line.startswith("Vsample"))
    assert len(sample.split("(")[1].rstrip(")").split()) == 2 + 8
    far_end = next(line for line in text.splitlines() if line.startswith("Vce"))
    assert far_end.split()[-1].rstrip(")") == "0.1"


def test_dac_steps_to_each_input_about_half_the_supply():
    text = sim.deck("* header", "cells.spice", [0.5, -0.25], sim.HIGH, 3.0, 1.08)
    lines = text.splitlines()
    assert "Edac     dac_src  dac_offset vdda 0 0.5" in lines
    dac = next(line for line in lines if line.startswith("Vdac"))
    values = [float(word) for word in dac.split("(")[1].rstrip(")").split()[1::2]]
    assert values[0] == pytest.approx(0.5) and values[-1] == pytest.approx(-0.25)


def test_read_values_missing_and_garbled():
    assert read_values("current_0 = 1e-6\nelec_0 = 1.65\n", ["current_0", "elec_0"]) == [1e-6, 1.65]
    with pytest.raises(MeasurementError):
        read_values("current_0 = 1e-6\n", ["current_0", "elec_0"])
    with pytest.raises(MeasurementError):
        read_values("current_0 = 1e-6x\nelec_0 = 1\n", ["current_0", "elec_0"])
    with pytest.raises(MeasurementError):
        read_values("current_0 = nan\nelec_0 = 1\n", ["current_0", "elec_0"])


def test_bench_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main(["trim_bench.py", "hr_trim"]) == 1
    assert capsys.readouterr().out == ""


def test_failed_simulation_prints_nothing(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", tmp_path / "none.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "3.3"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))

    def broken(name, text, folder):
        raise sim.SimulationError("deck failed")

    monkeypatch.setattr(sim, "run", broken)
    monkeypatch.setattr(sim, "run_together", lambda decks, folder: broken(None, None, folder))
    assert trim_bench.main(["trim_bench.py", "lr_trim"]) == 1
    assert trim_bench.main(["trim_bench.py", "hr_trim"]) == 1
    assert capsys.readouterr().out == ""


def test_trim_run_serves_only_at_trim_conditions():
    assert trim_bench._at_trim({"vdd": 3.3, "temp": 27.0, "vddd": 1.2})
    assert not trim_bench._at_trim({"vdd": 3.3, "temp": 70.0, "vddd": 1.2})
    assert not trim_bench._at_trim({"vdd": 3.0, "temp": 27.0, "vddd": 1.2})
    assert not trim_bench._at_trim({"vdd": 3.3, "temp": 27.0, "vddd": 1.08})


def _fake_ngspice(tmp_path, script):
    path = tmp_path / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return str(tmp_path)


def test_split_runs_each_input_alone_and_keeps_their_order(monkeypatch, tmp_path):
    # the fake ngspice prints the DAC offset of its deck's first point as its current
    script = ('dac=$(grep "^Vdac" "$2" | sed "s/.*pwl(0 //; s/).*//")\n'
              'echo "current_0 = $dac"\necho "elec_0 = 1.5"\n')
    monkeypatch.setenv("PATH", _fake_ngspice(tmp_path, script) + ":" + __import__("os").environ["PATH"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    currents, elec = sim.measure("trim", [0.1, -0.025], sim.LOW, "* h", "cells.spice", tmp_path, 3.3, 1.2, split=True)
    assert currents == [0.1, -0.025] and elec == [1.5, 1.5]
    assert (tmp_path / "trim_0.log").is_file() and (tmp_path / "trim_1.log").is_file()
    assert not list(tmp_path.glob("*.err"))


def test_split_run_failure_or_missing_value_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PATH", _fake_ngspice(tmp_path, 'echo "current_0 = 1e-12"\n') + ":" +
                       __import__("os").environ["PATH"])
    with pytest.raises(sim.SimulationError):
        sim.measure("trim", [0.1, -0.1], sim.LOW, "* h", "cells.spice", tmp_path, 3.3, 1.2, split=True)
    script = 'case "$2" in *_1.sp) echo "Error: no such model" ; exit 1 ;; esac\necho "current_0 = 1e-12"\necho "elec_0 = 1"\n'
    monkeypatch.setenv("PATH", _fake_ngspice(tmp_path, script) + ":" + __import__("os").environ["PATH"])
    with pytest.raises(sim.SimulationError, match="trim_1"):
        sim.measure("trim", [0.1, -0.1], sim.LOW, "* h", "cells.spice", tmp_path, 3.3, 1.2, split=True)


def test_high_range_points_run_alone_with_their_steady_double_layer(monkeypatch):
    asked = []

    def measure(name, inputs, band, header, netlist, folder, vdd, vddd, split=False, **options):
        asked.append((name, list(inputs), split, options.get("elec_ic")))
        return [0.5 * volts * 4e-6 + 1e-9 for volts in inputs], [1.65] * len(inputs)

    monkeypatch.setattr(sim, "measure", measure)
    setting = {"header": "* h", "trim_header": "* h", "netlist": "n", "folder": ".", "vdd": 3.3, "temp": 27.0,
               "vddd": 1.2}
    trim_bench.hr_linearity(setting)
    name, inputs, split, charges = asked[-1]
    assert split and len(inputs) == 9 and inputs[0] == -0.5 and inputs[-1] == 0.5
    assert charges[0] == pytest.approx(-0.2) and charges[-1] == pytest.approx(0.2) and charges[4] == pytest.approx(0)
    asked.clear()
    trim_bench.hr_trim(setting)
    assert asked[0] == ("trim", [0.5, -0.5], True, [pytest.approx(0.2), pytest.approx(-0.2)])
    assert asked[1][1] == [0.5] and asked[1][3] == pytest.approx(0.2)


def test_currents_come_from_the_integrator():
    for band, farads in ((sim.HIGH, 1e-12), (sim.LOW, 2e-13), (sim.LOW100, 5e-14)):
        lines = sim.deck("* header", "cells.spice", [0.5, -0.5], band, 3.3, 1.2).splitlines()
        assert not any("integ" in line for line in lines)
        assert "Fq_am 0 q_am vam 1" in lines and f"Cq_am q_am 0 {farads:.6g}" in lines
        window = sim.schedule([0.5, -0.5], band)[0][1]["window"]
        assert f"meas tran q_1_from find v(q_am) at={window[0]:.12g}" in lines
        assert f"meas tran q_1_to find v(q_am) at={window[1]:.12g}" in lines


def test_run_goes_on_past_the_last_window():
    # A find at the stop time fails where the last step falls short of it by a rounding error.
    for band in (sim.HIGH, sim.LOW):
        points, period = sim.schedule([0.5, -0.5], band)
        tran = [line for line in sim.deck("* header", "cells.spice", [0.5, -0.5], band, 3.3, 1.2).splitlines()
                if line.startswith(".tran")]
        assert len(tran) == 1
        stop = float(tran[0].split()[2])
        assert stop == pytest.approx(points[-1]["window"][1] + period / 50, rel=1e-9)


def test_time_step_failure_runs_once_more_at_the_tighter_setting(monkeypatch, tmp_path):
    # the fake ngspice stops at reltol 1e-3 and prints the reltol it ran at otherwise
    script = ('tol=$(grep "^\\.options" "$2" | sed "s/.*reltol=//; s/ .*//")\n'
              'if [ "$tol" = "1e-3" ]; then echo "doAnalyses: TRAN:  Timestep too small; time = 2e-06"; exit 1; fi\n'
              'echo "current_0 = $tol"\necho "elec_0 = 1.5"\n')
    monkeypatch.setenv("PATH", _fake_ngspice(tmp_path, script) + ":" + __import__("os").environ["PATH"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    currents, _ = sim.measure("trim", [0.5, -0.5], sim.HIGH, "* h", "cells.spice", tmp_path, 3.3, 1.2, split=True)
    assert currents == [float(sim.RETRY_RELTOL)] * 2
    assert (tmp_path / "trim_0.first.log").is_file()


def test_other_failures_and_a_second_stop_are_not_retried(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    script = 'echo "doAnalyses: TRAN:  Timestep too small; time = 2e-06"\nexit 1\n'
    monkeypatch.setenv("PATH", _fake_ngspice(tmp_path, script) + ":" + __import__("os").environ["PATH"])
    with pytest.raises(sim.SimulationError):
        sim.measure("trim", [0.5], sim.HIGH, "* h", "cells.spice", tmp_path, 3.3, 1.2)
    assert sim.tighter(".options method=gear reltol=1e-4 klu\n") is None
    assert sim.tighter(".options method=gear klu\n") is None
    assert sim.tighter("* t\n.options method=gear reltol=1e-3 klu\n") == "* t\n.options method=gear reltol=1e-4 klu\n"
