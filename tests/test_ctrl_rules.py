# -----------------------------------------------------------------------------------------------------
# test_ctrl_rules.py   Parameter rules of gs_ctrl in Icarus and Yosys
# -----------------------------------------------------------------------------------------------------
import re
import shlex
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "gs_ctrl.sv"

RULE = re.compile(r'begin\s*:\s*(bad_\w+)\s*\$error\("([^"]+)"\)\s*;')

# Each set breaks the named rules and no other. The window rule cannot break alone, because the select
# and convert rules together imply it (GAP_CYCLES <= CONVERT_AT < SLOT_CYCLES - GAP_CYCLES).
REFUSED = {
    "no_lead":        ({"LEAD_CYCLES": 0}, {"bad_lengths"}),
    "late_strobe":    ({"CONVERT_LEAD_CYCLES": 590}, {"bad_strobe"}),
    "convert_in_gap": ({"CONVERT_LEAD_CYCLES": 2}, {"bad_convert"}),
    "convert_early":  ({"SLOT_CYCLES": 640, "LEAD_CYCLES": 1, "STROBE_CYCLES": 1, "GAP_CYCLES": 3,
                        "CONVERT_LEAD_CYCLES": 638}, {"bad_select"}),
    "closed_window":  ({"GAP_CYCLES": 320, "CONVERT_LEAD_CYCLES": 321}, {"bad_select", "bad_gap"}),
}

BENCHES = ["ctrl_array", "ctrl_channel"]


# -----------------------------------------------------------------------------------------------------
# helpers
# -----------------------------------------------------------------------------------------------------

def rules():
    found = dict(RULE.findall(SOURCE.read_text()))
    if not found:
        pytest.fail(f"no parameter rules found in {SOURCE}")
    return found


def run(command, cwd):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def icarus(parameters, work):
    overrides = [f"-Pgs_ctrl.{name}={value}" for name, value in parameters.items()]
    return run(["iverilog", "-g2012", "-o", str(work / "gs_ctrl.vvp"), "-s", "gs_ctrl", *overrides,
                str(SOURCE)], work)


def yosys(parameters, work):
    overrides = " ".join(f"-G {name}={value}" for name, value in parameters.items())
    script = f"read_slang --top gs_ctrl {overrides} {shlex.quote(str(SOURCE))}; hierarchy -check -top gs_ctrl"
    return run(["yosys", "-p", script], work)


def fired(log):
    return {name for name, message in rules().items() if message in log}


# -----------------------------------------------------------------------------------------------------
# rule list
# -----------------------------------------------------------------------------------------------------

def test_every_rule_has_a_refused_set():
    expected = set().union(*(names for _, names in REFUSED.values()))
    assert expected == set(rules())


def test_rule_messages_are_distinct():
    messages = list(rules().values())
    for first, message in enumerate(messages):
        for second, other in enumerate(messages):
            assert first == second or message not in other


# -----------------------------------------------------------------------------------------------------
# refused sets
# -----------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("case", sorted(REFUSED))
@pytest.mark.parametrize("tool", [icarus, yosys], ids=["icarus", "yosys"])
def test_bad_set_is_refused(case, tool, tmp_path):
    parameters, names = REFUSED[case]
    status, log = tool(parameters, tmp_path)
    assert status != 0, log
    assert fired(log) == names, log


# -----------------------------------------------------------------------------------------------------
# accepted sets
# -----------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("tool", [icarus, yosys], ids=["icarus", "yosys"])
def test_default_set_elaborates(tool, tmp_path):
    status, log = tool({}, tmp_path)
    assert status == 0, log
    assert fired(log) == set(), log


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_set_elaborates(bench, tmp_path):
    wrapper = ROOT / "benches" / f"{bench}.sv"
    assert wrapper.is_file(), wrapper
    status, log = run(["iverilog", "-g2012", "-o", str(tmp_path / bench), "-s", bench, str(wrapper),
                       str(SOURCE)], tmp_path)
    assert status == 0, log
    assert fired(log) == set(), log
