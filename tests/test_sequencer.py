# ----------------------------------------------------------------
# test_sequencer.py  sequencer DR-7 checks and reset test fault in Icarus
# ----------------------------------------------------------------

import re
import shutil
import subprocess
from dataclasses import dataclass
from itertools import takewhile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "duira_sequencer.sv", ROOT / "tests" / "cases" / "sequencer_dr7_tb.sv"]
RESET_BENCH = ROOT / "benches" / "logic" / "duira_sequencer_reset_tb.sv"
PHASE_RESET_PATCH = ROOT / "tests" / "cases" / "sequencer_phase_reset.patch"
CASES = ["start_held", "start_during_pulse", "amp_change", "reset_phases"]

CODE_ZERO = 64
WAKE = 20
CATHODIC = 100
GAP = 20
ANODIC = 100
SHORT_MIN = 500
DRIVEN = CATHODIC + GAP + ANODIC
PULSE = WAKE + DRIVEN + SHORT_MIN
SYNC = 2


@dataclass
class Step:
    cycle: int
    rst_n: int
    start: int
    amp: int
    code: int
    short: int
    busy: int
    en: int


@dataclass
class Pulse:
    first: int
    end: int
    amp: int
    aborted: bool


# ----------------------------------------------------------------
# Simulation and trace
# ----------------------------------------------------------------

def bit(word):
    if word not in ("0", "1"):
        raise ValueError(f"not a bit: {word!r}")
    return int(word)


def number(word):
    if not word.isdigit():
        raise ValueError(f"not a number: {word!r}")
    return int(word)


def parse(text):
    """Steps and reset probes of each case, from the testbench's trace."""
    cases, probes, case, finished = {}, [], None, False
    for count, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if finished:
                raise ValueError("text after done")
            if words[:1] == ["case"] and len(words) == 2:
                case = words[1]
                cases[case] = []
            elif words[:1] == ["step"] and len(words) == 9:
                cycle, rst_n, start, amp, code, short, busy, en = words[1:]
                step = Step(number(cycle), bit(rst_n), bit(start), number(amp), number(code), bit(short), bit(busy),
                            bit(en))
                if case is not None:
                    cases[case].append(step)
            elif words[:1] == ["probe"] and len(words) == 5:
                probes.append((number(words[1]), bit(words[2]), bit(words[3]), bit(words[4])))
            elif words == ["done"]:
                finished = True
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            pytest.fail(f"trace line {count} is garbled ({error}): {line!r}")
    assert finished, "the trace has no done line, so the testbench stopped early"
    assert list(cases) == CASES, f"the trace holds the cases {list(cases)}"
    for name, steps in cases.items():
        assert steps, f"case {name} has no steps"
    return cases, probes


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sequencer")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = folder / "sequencer_dr7_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True, timeout=60)
    if built.returncode != 0:
        pytest.fail(f"iverilog failed:\n{built.stdout}{built.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60, cwd=folder)
    if run.returncode != 0 or run.stderr.strip():
        pytest.fail(f"vvp failed ({run.returncode}):\n{run.stderr}")
    return parse(run.stdout)


# ----------------------------------------------------------------
# Pulse rules
# ----------------------------------------------------------------

def active(steps, index):
    """Whether the core is out of reset at the edge of step index.

    rst_n is released through two flops, so the core acts only from the
    third edge that samples it high.
    """
    return all(step.rst_n for step in steps[max(index - SYNC, 0):index + 1])


def start_edge(steps, index):
    """Whether the edge of step index takes a start edge.

    start passes two flops and then the edge flop, so the rise sampled at
    step index - SYNC is taken here, if the core was active throughout.
    """
    if index < SYNC + 1:
        return False
    before, now = steps[index - SYNC - 1], steps[index - SYNC]
    awake = all(active(steps, cycle) for cycle in range(index - SYNC - 1, index + 1))
    return now.start and not before.start and awake


def expected(offset, amp):
    """Code, short and en at a given cycle of a pulse.

    en rises with busy and falls one cycle after the short closes.
    """
    en = int(offset <= WAKE + DRIVEN)
    driven = offset - WAKE
    if driven < 0:
        return CODE_ZERO, 1, en
    if driven < CATHODIC:
        return CODE_ZERO - amp, 0, en
    if driven < CATHODIC + GAP:
        return CODE_ZERO, 0, en
    if driven < DRIVEN:
        return CODE_ZERO + amp, 0, en
    return CODE_ZERO, 1, en


def phase(offset):
    driven = offset - WAKE
    if driven < 0:
        return "wake"
    if driven < CATHODIC:
        return "cathodic"
    if driven < CATHODIC + GAP:
        return "gap"
    if driven < DRIVEN:
        return "anodic"
    return "short"


def pulses(name, steps):
    """Every busy period of a case, checked against the pulse rules."""
    found, index = [], 0
    while index < len(steps):
        if not steps[index].busy:
            index += 1
            continue
        first = index
        while index < len(steps) and steps[index].busy:
            index += 1
        where = f"case {name}, cycle {steps[first].cycle}"
        assert first > 0 and start_edge(steps, first), f"{where}: busy rose without a start edge"
        assert not steps[first - 1].busy
        amp = steps[first].amp
        aborted = index < len(steps) and not steps[index].rst_n
        assert index < len(steps), f"{where}: the case ends inside a pulse"
        for offset, step in enumerate(steps[first:index]):
            code, short, en = expected(offset, amp)
            assert (step.code, step.short, step.en) == (code, short, en), (
                f"case {name}, cycle {step.cycle}: code {step.code} short {step.short} en {step.en} in the "
                f"{phase(offset)} phase of a pulse with amp {amp}, expected code {code} short {short} en {en}")
        if not aborted:
            shorted = index - first - WAKE - DRIVEN
            assert shorted >= SHORT_MIN, f"{where}: busy fell after {shorted} short cycles"
        found.append(Pulse(first, index, amp, aborted))
    return found


def check_common(name, steps):
    """Rules that hold in every case: reset and idle outputs, and no start edge lost."""
    for index, step in enumerate(steps):
        if not active(steps, index) or not step.busy:
            assert (step.code, step.short, step.busy, step.en) == (CODE_ZERO, 1, 0, 0), (
                f"case {name}, cycle {step.cycle}: code {step.code} short {step.short} busy {step.busy} en {step.en} "
                f"{'in reset' if not active(steps, index) else 'while idle'}")
        if start_edge(steps, index) and not steps[index - 1].busy:
            assert step.busy, f"case {name}, cycle {step.cycle}: a start edge in idle started no pulse"
    return pulses(name, steps)


def edges_inside(steps, found):
    """Start edges that arrived while a pulse was running, by pulse cycle."""
    return [index - pulse.first for pulse in found for index in range(pulse.first + 1, pulse.end) if start_edge(steps, index)]


# ----------------------------------------------------------------
# DR-7 cases
# ----------------------------------------------------------------

def test_trace_length(trace):
    cases, _ = trace
    lengths = {name: len(steps) for name, steps in cases.items()}
    assert all(length > PULSE for length in lengths.values()), lengths


def test_start_held(trace):
    steps = trace[0]["start_held"]
    found = check_common("start_held", steps)
    assert [(pulse.amp, pulse.aborted) for pulse in found] == [(40, False)]
    held = [step for step in steps[found[0].end:] if step.start]
    assert len(held) >= SHORT_MIN, "start was not held long enough after the pulse to show that none followed"


def test_tied_cycle(trace):
    """Width 100, gap 20 and cathodic first give the fixed cycle of the transistor benches."""
    steps = trace[0]["start_held"]
    found = check_common("start_held", steps)
    pulse = steps[found[0].first:found[0].end]
    runs = []
    for step in pulse:
        state = (step.code, step.short)
        if runs and runs[-1][0] == state:
            runs[-1][1] += 1
        else:
            runs.append([state, 1])
    assert runs == [[(64, 1), 20], [(24, 0), 100], [(64, 0), 20], [(104, 0), 100], [(64, 1), 500]], runs
    assert sum(step.en for step in pulse) == 241


def test_start_during_pulse(trace):
    steps = trace[0]["start_during_pulse"]
    found = check_common("start_during_pulse", steps)
    assert [(pulse.amp, pulse.aborted) for pulse in found] == [(25, False), (25, False)]
    ignored = edges_inside(steps, found)
    assert {phase(offset) for offset in ignored} == {"wake", "cathodic", "gap", "anodic", "short"}, ignored
    assert found[0].end - found[0].first - 1 in ignored, "no start edge on the last busy cycle"


def test_amp_change(trace):
    steps = trace[0]["amp_change"]
    found = check_common("amp_change", steps)
    assert [(pulse.amp, pulse.aborted) for pulse in found] == [(63, False), (5, False)]
    for pulse in found:
        changed = {phase(offset) for offset, step in enumerate(steps[pulse.first:pulse.end]) if step.amp != pulse.amp}
        assert {"wake", "cathodic", "anodic"} <= changed, (
            f"amp did not change in every phase of the pulse at cycle {steps[pulse.first].cycle}")
    first = steps[found[0].first:found[0].end]
    assert first[WAKE + CATHODIC // 2].code == 1 and first[WAKE + CATHODIC + GAP + ANODIC // 2].code == 127


def test_reset_phases(trace):
    steps = trace[0]["reset_phases"]
    found = check_common("reset_phases", steps)
    cut = [pulse.end - pulse.first for pulse in found if pulse.aborted]
    assert cut == [10, 69, 129, 189, 469, PULSE - SYNC, 1], cut
    hit = set()
    for index in range(1, len(steps)):
        if not steps[index].rst_n and steps[index - 1].rst_n:
            owner = [pulse for pulse in found if pulse.first <= index - 1 < pulse.end]
            hit.add(phase(index - 1 - owner[0].first) if owner else "idle")
    assert hit == {"idle", "wake", "cathodic", "gap", "anodic", "short"}
    held = [index for index in range(1, len(steps)) if steps[index].rst_n and not steps[index - 1].rst_n and steps[index].start]
    assert held, "start was never held high across a reset release"
    spans = [list(takewhile(lambda step: step.start, steps[index:])) for index in held]
    assert any(len(span) > SYNC + 3 for span in spans), "start fell before the synchroniser could take it"
    assert not any(step.busy for span in spans for step in span)
    last = steps[-1]
    assert (last.code, last.short, last.busy, last.en) == (CODE_ZERO, 1, 0, 0)


def test_reset_probes(trace):
    _, probes = trace
    assert len(probes) >= 7
    assert all(probe == (CODE_ZERO, 1, 0, 0) for probe in probes), probes


# ----------------------------------------------------------------
# Reset test against a removed reset
# ----------------------------------------------------------------

def test_reset_test_sees_state(tmp_path):
    for tool in ("patch", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    rtl = tmp_path / "rtl" / "duira_sequencer.sv"
    rtl.parent.mkdir()
    shutil.copy(SOURCES[0], rtl)
    patched = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(PHASE_RESET_PATCH)],
                             capture_output=True, text=True, timeout=60, cwd=tmp_path)
    if patched.returncode != 0:
        pytest.fail(f"the patch does not apply:\n{patched.stdout}{patched.stderr}")
    assert rtl.read_text() != SOURCES[0].read_text()

    image = tmp_path / "reset.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(rtl), str(RESET_BENCH)],
                           capture_output=True, text=True, timeout=60)
    if built.returncode != 0:
        pytest.fail(f"iverilog failed:\n{built.stdout}{built.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    if run.returncode != 0 or run.stderr.strip():
        pytest.fail(f"vvp failed ({run.returncode}):\n{run.stderr}")

    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE)}
    assert "reset_unknowns" in figures and "reset_state_unknowns" in figures, run.stdout
    assert figures["reset_state_unknowns"] > 0, run.stdout
    assert figures["reset_unknowns"] > 0, run.stdout
