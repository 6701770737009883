# ----------------------------------------------------------------
# test_view.py  behavioural view against the channel model
# ----------------------------------------------------------------

import pathlib
import re
import subprocess

import numpy as np
import pytest

from duira import behavioural

ROOT = pathlib.Path(__file__).resolve().parents[1]
VIEW = ROOT / behavioural.VIEW
PARAMETERS = ROOT / behavioural.PARAMETERS
BENCH = ROOT / "tests" / "cases" / "duira_channel_view_tb.sv"
CHANNEL = ROOT / "cells" / "duira_channel.sp"

# the bench's electrode levels and references
LEVELS = (None, 0.6)
VMID = 0.9
RELATIVE = 1e-12
ABSOLUTE = 1e-15


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("view")
    program = folder / "view.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(VIEW), str(BENCH)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    rows = {}
    for line in run.stdout.splitlines():
        if line.startswith(("active", "standby", "short")):
            mode, code, *values = line.split()
            rows[(mode, int(code))] = [float(value) for value in values]
    return rows


def test_view_is_generated_from_the_parameters():
    parameters = behavioural.load(PARAMETERS)
    assert VIEW.read_text() == behavioural.view(parameters, parameters["source"])


def test_view_has_the_channel_ports():
    subckt = re.search(r"^\.subckt duira_channel (.*)$", CHANNEL.read_text(), re.M)
    assert subckt, "no duira_channel subcircuit"
    assert subckt.group(1).split() == behavioural.PORTS
    header = VIEW.read_text().split(");", 1)[0]
    declared = re.findall(r"\b(?:input|output)\s+(?:real|logic)\s+([\w ,]+?),?\s*$", header, re.M)
    names = [name.strip() for group in declared for name in group.split(",") if name.strip()]
    assert names == behavioural.PORTS


def test_view_follows_the_model_at_every_code(sweep):
    channel = behavioural.channel(behavioural.load(PARAMETERS))
    for column, level in enumerate(LEVELS):
        expected = channel.current(np.arange(128), level)
        found = np.array([sweep[("active", code)][column] for code in range(128)])
        assert np.allclose(found, expected, rtol=RELATIVE, atol=ABSOLUTE), f"electrode at {level}"


def test_view_sleeps_and_shorts(sweep):
    parameters = behavioural.load(PARAMETERS)
    channel = behavioural.channel(parameters)
    for column, level in enumerate(LEVELS):
        ve = parameters["ve0"] if level is None else level
        closed = (VMID - ve) / parameters["rsw"]
        assert sweep[("standby", 127)][column] == 0.0
        assert sweep[("short", 127)][column] == pytest.approx(closed, rel=RELATIVE, abs=ABSOLUTE)
        driving = float(channel.current(64, level)) + closed
        assert sweep[("short_active", 64)][column] == pytest.approx(driving, rel=RELATIVE, abs=ABSOLUTE)
