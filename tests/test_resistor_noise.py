# ----------------------------------------------------------------
# test_resistor_noise.py  thermal noise of the kit's string resistors
# ----------------------------------------------------------------

import math
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "resistor_noise.sp"

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
TOLERANCE = 0.03


def thermal_density(resistance, kelvin=KELVIN):
    return math.sqrt(4 * BOLTZMANN * kelvin * resistance)


def matches_thermal(density, resistance):
    return abs(density / thermal_density(resistance) - 1) < TOLERANCE


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    # a missing simulator must fail the test, never skip it
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    # the deck names the kit's library under $PDK_ROOT, which ngspice does not expand
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    folder = tmp_path_factory.mktemp("resistor_noise")
    deck = folder / DECK.name
    deck.write_text(DECK.read_text().replace("$PDK_ROOT", pdk_root))
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    names = ["r_segment", "r_bias", "r_silent", "density_segment", "density_bias", "density_silent"]
    assert all(name in values for name in names), result.stdout
    return {name: float(values[name]) for name in names}


# ----------------------------------------------------------------
# Kit resistors
# ----------------------------------------------------------------

def test_segment_noise_is_thermal(figures):
    assert 200 < figures["r_segment"] < 260
    assert matches_thermal(figures["density_segment"], figures["r_segment"])


def test_bias_resistor_noise_is_thermal(figures):
    assert 40e3 < figures["r_bias"] < 65e3
    assert matches_thermal(figures["density_bias"], figures["r_bias"])


# ----------------------------------------------------------------
# The check itself
# ----------------------------------------------------------------

def test_wrong_resistance_fails(figures):
    for name in ["segment", "bias"]:
        density, resistance = figures[f"density_{name}"], figures[f"r_{name}"]
        assert not matches_thermal(density, 2 * resistance)
        assert not matches_thermal(density, resistance / 2)


def test_silent_resistor_fails(figures):
    assert figures["r_silent"] == pytest.approx(10e3, rel=1e-6)
    assert figures["density_silent"] < 1e-3 * thermal_density(figures["r_silent"])
    assert not matches_thermal(figures["density_silent"], figures["r_silent"])
