# ----------------------------------------------------------------
# test_post.py  bench post-processing on written files
# ----------------------------------------------------------------

import pathlib
import shutil

import numpy as np
import pytest

from duira import post
from duira.wrdata import MeasurementError, read
from test_measure import LSB, logic, square_cycle

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def write_wrdata(path, scale, *columns):
    rows = [" ".join(f"{value:.12e}" for pair in zip([x] * len(columns), values) for value in pair)
            for x, values in zip(scale, zip(*columns))]
    path.write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------
# Cycle
# ----------------------------------------------------------------

EN_RISE = 7e-6
ACTIVE_POWER = 200e-6
STANDBY_POWER = 0.5e-6


def enable(time, edges, vdd=1.8):
    """EN high from before the cathodic phase to one clock after the short.

    VDD delivers the power; VREFL sinks the string current throughout,
    which must not be credited, and the other sources stay idle.
    """
    en = np.where((time >= EN_RISE) & (time < edges[3] + 1e-6), vdd, 0.0)
    power = np.where(en > 0, ACTIVE_POWER, STANDBY_POWER)
    sink = np.where(en > 0, -15e-6, -1e-9)
    return en, [power, 0 * time, sink, 0 * time, 0 * time]


def cycle_files(folder, cathodic=-95e-6, anodic=96e-6, short_leak=0.0):
    time, current, edges = square_cycle(cathodic=cathodic, anodic=anodic)
    msb, lsb, short = logic(time, edges)
    en, powers = enable(time, edges)
    switch = np.where(time >= edges[3], short_leak, 0.0)
    write_wrdata(folder / "cycle.txt", time, current - switch, switch, msb, lsb, short, en, *powers)


def test_cycle_figures(tmp_path):
    cycle_files(tmp_path, cathodic=-95e-6, anodic=97e-6)
    figures = post.cycle(str(tmp_path), 1.8, 63)
    assert figures["fs_ua"] == pytest.approx([97.0, 95.0], rel=1e-3)
    # edge tails of 0.2 us: the cathodic one counts, the anodic one after the short edge does not
    span, tau = 100e-6, 0.2e-6
    expected = 100 * (97 * (span - tau) - 95 * span) / (95 * (span - tau))
    assert figures["charge_pct"][0] == pytest.approx(expected, abs=0.05)
    assert figures["settle_lsb"][0] < 0.05


def test_cycle_pulse_power(tmp_path):
    cycle_files(tmp_path)
    figures = post.cycle(str(tmp_path), 1.8, 63, period=20e-3)
    time, current, edges = square_cycle()
    end, fall = time[-1], edges[3] + 1e-6
    energy = (ACTIVE_POWER - STANDBY_POWER) * (fall - EN_RISE)
    average = STANDBY_POWER + energy / 20e-3
    assert figures["pulse_nj"][0] == pytest.approx(energy * 1e9, rel=2e-3)
    assert figures["standby_uw"][0] == pytest.approx(STANDBY_POWER * 1e6, rel=1e-6)
    assert figures["pulse_power_uw"][0] == pytest.approx(average * 1e6, rel=2e-3)


def test_pulse_power_counts_delivered_energy_only():
    # tests/cases/pulse_power.txt: EN high from 1.5 to 11.5 us, VREFL always
    # sinking, VRX and VMID delivering to 7.5 us and sinking after it
    columns = ["en"] + [f"p_{source}" for source in post.POWER_SOURCES]
    time, trace = read(CASES / "pulse_power.txt", columns)
    powers = {source: trace[f"p_{source}"] for source in post.POWER_SOURCES}
    energies, standby, average = post.pulse_power(time, trace["en"], powers, 1.8, 5e-6, 10e-6, 20e-3, 4e-6)
    expected = {"vdd": 977.625e-12, "vrefh": 493.75e-12, "vrefl": 0.0, "vrx": 13.75e-12, "vmid": 55e-12}
    for source, energy in expected.items():
        assert energies[source] == pytest.approx(energy, abs=1e-16)
    assert standby == pytest.approx(1e-6, rel=1e-9)
    assert average == pytest.approx(1e-6 + 1540.125e-12 / 20e-3, rel=1e-9)


def test_cycle_prints_settle_time_after_each_edge(tmp_path):
    # first-order edges: the 95 uA cathodic step falls within 1 LSB after
    # tau ln(95 uA / LSB); the logic's edges lie within one 50 ns sample of it
    tau = 0.2e-6
    cycle_files(tmp_path)
    figures = post.cycle(str(tmp_path), 1.8, 63)
    lsb = figures["lsb_ua"][0] * 1e-6
    assert len(figures["settle_us"]) == 4
    assert figures["settle_us"][0] == pytest.approx(tau * np.log(95e-6 / lsb) * 1e6, abs=0.05)
    assert max(figures["settle_us"]) < 1.0


def test_cycle_without_enable_edges_fails(tmp_path):
    time, current, edges = square_cycle()
    msb, lsb, short = logic(time, edges)
    en, powers = enable(time, edges)
    write_wrdata(tmp_path / "cycle.txt", time, current, 0 * time, msb, lsb, short, 0 * en + 1.8, *powers)
    with pytest.raises(MeasurementError):
        post.cycle(str(tmp_path), 1.8, 63)


def test_cycle_uses_drive_current_after_short(tmp_path):
    # current returned through VMID after the short edge is part of the drive
    cycle_files(tmp_path, short_leak=5e-6)
    figures = post.cycle(str(tmp_path), 1.8, 63)
    assert figures["settle_lsb"][0] < 0.05


def test_cycle_short_run_fails(tmp_path):
    time, current, edges = square_cycle()
    keep = time < 240e-6
    msb, lsb, short = logic(time, edges)
    en, powers = enable(time, edges)
    write_wrdata(tmp_path / "cycle.txt", time[keep], current[keep], 0 * current[keep], msb[keep], lsb[keep], short[keep],
                 en[keep], *[power[keep] for power in powers])
    with pytest.raises(MeasurementError):
        post.cycle(str(tmp_path), 1.8, 63)


def test_cycle_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post.cycle(str(tmp_path), 1.8, 63)


def test_cycle_glitch_at_next_edge_is_guarded(tmp_path):
    time, current, edges = square_cycle(step=0.01e-6)
    msb, lsb, short = logic(time, edges)
    en, powers = enable(time, edges)
    # a glitch 50 ns before the short edge lies in the guard; one at 300 ns does not
    near = (time > edges[3] - 60e-9) & (time < edges[3] - 40e-9)
    glitched = current + np.where(near, 20 * LSB, 0.0)
    write_wrdata(tmp_path / "cycle.txt", time, glitched, 0 * time, msb, lsb, short, en, *powers)
    assert post.cycle(str(tmp_path), 1.8, 63)["settle_lsb"][0] < 0.05
    far = (time > edges[3] - 310e-9) & (time < edges[3] - 290e-9)
    glitched = current + np.where(far, 20 * LSB, 0.0)
    write_wrdata(tmp_path / "cycle.txt", time, glitched, 0 * time, msb, lsb, short, en, *powers)
    assert post.cycle(str(tmp_path), 1.8, 63)["settle_lsb"][0] > 5


# ----------------------------------------------------------------
# INL
# ----------------------------------------------------------------

TSTEP = 2e-6


def inl_files(folder, vdd=1.8, bow=0.0, z_gain=1.0, level_error=0.0, skew=0.0):
    time = np.arange(0, 128 * TSTEP, TSTEP / 20)
    code = np.floor(time / TSTEP + skew)
    for level, target in enumerate((0.5, vdd / 2, vdd - 0.5)):
        irx = (code - 64) * LSB
        iz = z_gain * irx + bow * LSB * (1 - ((code - 64) / 63.0) ** 2) * (level + 1) / 3
        # a first-order edge after each code step, settled within the window
        since = time - np.floor(time / TSTEP) * TSTEP
        iz = iz - 0.5 * LSB * np.exp(-since / 0.1e-6)
        velec = np.full(time.shape, target + level_error)
        write_wrdata(folder / f"inl_{level}", time, iz, irx, velec, code)


def test_inl_takes_worst_level_both_signs(tmp_path):
    inl_files(tmp_path, bow=0.6)
    high, low = post.inl(str(tmp_path), 1.8, TSTEP)["inl_lsb"]
    assert high == pytest.approx(0.6, abs=1e-3)
    assert low == pytest.approx(0.0, abs=1e-3)
    inl_files(tmp_path, bow=-0.6)
    high, low = post.inl(str(tmp_path), 1.8, TSTEP)["inl_lsb"]
    assert low == pytest.approx(-0.6, abs=1e-3)


def test_inl_rejects_idle_z_output(tmp_path):
    inl_files(tmp_path, z_gain=0.97)
    with pytest.raises(MeasurementError):
        post.inl(str(tmp_path), 1.8, TSTEP)


def test_inl_rejects_wrong_electrode_level(tmp_path):
    inl_files(tmp_path, level_error=0.1)
    with pytest.raises(MeasurementError):
        post.inl(str(tmp_path), 1.8, TSTEP)


def test_inl_staircase_off_timing_fails(tmp_path):
    inl_files(tmp_path, skew=0.5)
    with pytest.raises(MeasurementError):
        post.inl(str(tmp_path), 1.8, TSTEP)


def test_inl_missing_level_fails(tmp_path):
    inl_files(tmp_path)
    (tmp_path / "inl_2").unlink()
    with pytest.raises(MeasurementError):
        post.inl(str(tmp_path), 1.8, TSTEP)


# ----------------------------------------------------------------
# Compliance and start-up
# ----------------------------------------------------------------

def compliance_files(folder, slope_1=0.0, slope_127=0.0, vdd=1.8, tlevel=1e-6, tcode=4e-6,
                     offsets=(0.0, 0.0), shapes=None):
    """Two staircases of 25 source levels, code 1 then code 127.

    ELEC sits offsets[index] from each source level. The current's
    relative change is slope (v - vdd/2), or shapes[index](v) where given.
    """
    levels = 0.35 + 0.05 * np.arange(25)
    sweep = tcode + len(levels) * tlevel
    time = np.arange(0, 2 * sweep + 1e-12, tlevel / 100)
    velec, iz, irx = (np.zeros_like(time) for _ in range(3))
    for index, (full, slope) in enumerate(((-100e-6, slope_1), (100e-6, slope_127))):
        local = time - index * sweep - tcode
        level = np.clip(np.floor(local / tlevel).astype(int), 0, len(levels) - 1)
        inside = (local >= 0) & (local < len(levels) * tlevel)
        velec[inside] = levels[level[inside]] + offsets[index]
        change = shapes[index](velec[inside]) if shapes else slope * (velec[inside] - vdd / 2)
        iz[inside] = full * (1 + change)
        irx[inside] = full
        # a glitch at the start of every level, which the settled window must skip
        glitch = inside & (local - level * tlevel < 0.3 * tlevel)
        iz[glitch] *= 1.5
    write_wrdata(folder / "compliance.txt", time, velec, iz, irx)


def bend(low_corner, low_gain, high_corner, high_gain):
    """Relative current change that is flat between two corners and linear beyond them."""
    return lambda v: low_gain * np.maximum(low_corner - v, 0) + high_gain * np.maximum(v - high_corner, 0)


def test_compliance_in_both_orders(tmp_path):
    compliance_files(tmp_path, slope_1=0.01, slope_127=0.02)
    assert post.compliance(str(tmp_path), 0.5, 1.3)["change_pct"] == pytest.approx([0.8, 1.6], rel=0.02)
    compliance_files(tmp_path, slope_1=0.02, slope_127=0.01)
    assert post.compliance(str(tmp_path), 0.5, 1.3)["change_pct"] == pytest.approx([1.6, 0.8], rel=0.02)


def test_compliance_reads_the_window_ends_between_levels(tmp_path):
    # ELEC sits 110 mV from each source level, as full scale through the
    # 1 kOhm does, so no level lands on 0.5 V or 1.3 V. The current moves
    # only within the last 40 mV inside each end: code 1 by +0.3 % at 0.5 V
    # and -0.1 % at 1.3 V, code 127 by -0.2 % at 0.5 V and -0.5 % at 1.3 V.
    # Each corner lies on a level, so interpolation between levels is exact.
    code_1 = bend(0.54, 0.003 / 0.04, 1.29, -0.001 / 0.01)
    code_127 = bend(0.51, -0.002 / 0.01, 1.26, -0.005 / 0.04)
    compliance_files(tmp_path, offsets=(-0.11, 0.11), shapes=(code_1, code_127))
    assert post.compliance(str(tmp_path), 0.5, 1.3)["change_pct"] == pytest.approx([0.4, 0.5], rel=2e-3)


def test_compliance_falling_elec_fails(tmp_path):
    # a source level that does not move ELEC on, as a collapsed output would
    compliance_files(tmp_path, shapes=(bend(0.5, 0, 1.3, 0), bend(0.5, 0, 1.3, 0)))
    text = (tmp_path / "compliance.txt").read_text().replace("1.000000000000e+00", "9.500000000000e-01")
    (tmp_path / "compliance.txt").write_text(text)
    with pytest.raises(MeasurementError):
        post.compliance(str(tmp_path), 0.5, 1.3)


def test_compliance_short_sweep_fails(tmp_path):
    compliance_files(tmp_path)
    with pytest.raises(MeasurementError):
        post.compliance(str(tmp_path), 0.3, 1.3)


def test_compliance_truncated_run_fails(tmp_path):
    compliance_files(tmp_path)
    lines = (tmp_path / "compliance.txt").read_text().splitlines()
    (tmp_path / "compliance.txt").write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")
    with pytest.raises(MeasurementError):
        post.compliance(str(tmp_path), 0.5, 1.3)


def startup_files(folder, running=5e-6, drive=96e-6, stuck=False, dead_drive=False, vdd=1.8, drive_tau=1e-6):
    (folder / "startup_run.txt").write_text(f"irun {running}\nidrive {drive}\n")
    for name, ramp in (("startup_1u", 1e-6), ("startup_1m", 1e-3)):
        time = np.linspace(0, ramp + 40e-6, 4001)
        supply = vdd * np.clip(time / ramp, 0, 1)
        after = np.maximum(time - ramp, 0)
        current = np.full_like(time, 1e-12) if stuck else running * (1 - np.exp(-after / 2e-6))
        elec = np.full_like(time, 1e-9) if dead_drive else drive * (1 - np.exp(-after / drive_tau))
        write_wrdata(folder / name, time, -current, supply, elec)


def test_startup_time(tmp_path):
    startup_files(tmp_path)
    first, second = post.startup(str(tmp_path), 1.8)["start_us"]
    # 90 % of a 1 us ramp is at 0.9 us, 5 % of a 2 us exponential at 6 us after the ramp
    assert first == pytest.approx(0.1 + 2 * np.log(20), abs=0.05)
    assert second == pytest.approx(100 + 2 * np.log(20), abs=0.3)


def test_startup_drive_time(tmp_path):
    # one LSB of 63 is reached ln(63) time constants after the ramp ends,
    # counted from the supply at 99.9 %
    startup_files(tmp_path, drive_tau=1e-6)
    first, second = post.startup(str(tmp_path), 1.8)["drive_us"]
    assert first == pytest.approx(0.001 + np.log(63), abs=0.05)
    assert second == pytest.approx(1 + np.log(63), abs=0.3)
    startup_files(tmp_path, drive_tau=2e-6)
    assert post.startup(str(tmp_path), 1.8)["drive_us"][0] == pytest.approx(0.001 + 2 * np.log(63), abs=0.05)


def test_startup_dead_drive_fails(tmp_path):
    startup_files(tmp_path, dead_drive=True)
    with pytest.raises(MeasurementError):
        post.startup(str(tmp_path), 1.8)


def test_startup_garbled_running_point_fails(tmp_path):
    startup_files(tmp_path)
    (tmp_path / "startup_run.txt").write_text("irun 5e-6\n")
    with pytest.raises(MeasurementError):
        post.startup(str(tmp_path), 1.8)
    (tmp_path / "startup_run.txt").write_text("irun 5e-6\nidrive nine\n")
    with pytest.raises(MeasurementError):
        post.startup(str(tmp_path), 1.8)


def test_startup_stuck_bias_fails(tmp_path):
    startup_files(tmp_path, stuck=True)
    with pytest.raises(MeasurementError):
        post.startup(str(tmp_path), 1.8)


def test_startup_running_point_far_from_design_fails(tmp_path):
    startup_files(tmp_path, running=1e-9)
    with pytest.raises(MeasurementError):
        post.startup(str(tmp_path), 1.8)


# ----------------------------------------------------------------
# Standby
# ----------------------------------------------------------------

def standby_files(folder, pulse_tails=(0.0, 0.0, 0.0, 0.0, 0.0), up_tails=(0.0, 0.0, 0.0, 0.0, 0.0),
                  running=300e-6, fall=11e-6, stop=51e-6, vdd=1.8):
    time = np.linspace(0, stop, 5101)
    en = np.where(time < fall, vdd, 0.0)
    supply = vdd * np.clip(time / 1e-6, 0, 1)
    decay = np.exp(-np.maximum(time - fall, 0) / 2e-6)
    pulse = []
    for index, tail in enumerate(pulse_tails):
        active = -running if index == 0 else 20e-6
        pulse.append(np.where(time < fall, active, tail + (active - tail) * decay))
    up = [np.full_like(time, tail) for tail in up_tails]
    write_wrdata(folder / "standby.txt", time, en, supply, *pulse, *up)


def test_standby_known_currents(tmp_path):
    standby_files(tmp_path, pulse_tails=(-0.4e-6, 0.1e-6, -0.2e-6, 0.0, 0.0), up_tails=(-0.3e-6, 0.0, 0.0, 0.05e-6, 0.0))
    figures = post.standby(str(tmp_path), 1.8)
    assert figures["after_pulse_ua"][0] == pytest.approx(0.4, rel=1e-2)
    assert figures["power_up_ua"][0] == pytest.approx(0.3, rel=1e-3)
    assert figures["standby_ua"][0] == pytest.approx(0.4, rel=1e-2)


def test_standby_worst_in_both_orders(tmp_path):
    # a reference source drawing more than VDD, first after the pulse and then from power-up
    standby_files(tmp_path, pulse_tails=(-0.2e-6, 0.0, 0.0, 0.0, 0.0), up_tails=(0.0, 0.0, 0.0, -0.7e-6, 0.0))
    assert post.standby(str(tmp_path), 1.8)["standby_ua"][0] == pytest.approx(0.7, rel=1e-3)
    standby_files(tmp_path, pulse_tails=(0.0, 0.0, 0.7e-6, 0.0, 0.0), up_tails=(-0.2e-6, 0.0, 0.0, 0.0, 0.0))
    assert post.standby(str(tmp_path), 1.8)["standby_ua"][0] == pytest.approx(0.7, rel=1e-3)


def test_standby_held_node_shows(tmp_path):
    # a current that has not decayed by the window is averaged, not skipped
    standby_files(tmp_path, pulse_tails=(-5e-6, 0.0, 0.0, 0.0, 0.0))
    assert post.standby(str(tmp_path), 1.8)["standby_ua"][0] == pytest.approx(5.0, rel=1e-3)


def test_standby_counts_vmid(tmp_path):
    # VMID, the fifth source, drawing more than the others in either case
    standby_files(tmp_path, pulse_tails=(-0.1e-6, 0.0, 0.0, 0.0, -0.6e-6))
    assert post.standby(str(tmp_path), 1.8)["standby_ua"][0] == pytest.approx(0.6, rel=1e-2)
    standby_files(tmp_path, up_tails=(0.0, 0.0, 0.0, 0.0, 0.9e-6))
    assert post.standby(str(tmp_path), 1.8)["standby_ua"][0] == pytest.approx(0.9, rel=1e-3)


def test_standby_without_pulse_fails(tmp_path):
    standby_files(tmp_path, running=1e-6)
    with pytest.raises(MeasurementError):
        post.standby(str(tmp_path), 1.8)


def test_standby_window_before_sleep_fails(tmp_path):
    standby_files(tmp_path, fall=40e-6)
    with pytest.raises(MeasurementError):
        post.standby(str(tmp_path), 1.8)


def test_standby_en_never_falls_fails(tmp_path):
    standby_files(tmp_path, fall=60e-6)
    with pytest.raises(MeasurementError):
        post.standby(str(tmp_path), 1.8)


def test_standby_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post.standby(str(tmp_path), 1.8)
    standby_files(tmp_path)
    text = (tmp_path / "standby.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "standby.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError):
        post.standby(str(tmp_path), 1.8)


# ----------------------------------------------------------------
# Wake
# ----------------------------------------------------------------

WAKE_EDGES = (5e-6, 30e-6, 40e-6)


def wake_files(folder, taus=((1e-6, 1e-6), (1e-6, 1e-6)), running=(-95e-6, 95e-6), finals=None,
               edges=WAKE_EDGES, stop=65e-6, vdd=1.8):
    (folder / "wake_run.txt").write_text(f"idrive1 {running[0]}\nidrive127 {running[1]}\n")
    finals = running if finals is None else finals
    time = np.linspace(0, stop, 6501)
    rise, fall, rewake = edges
    en = np.where((time >= rise) & (time < fall) | (time >= rewake), vdd, 0.0)
    traces = []
    for code in range(2):
        current = np.zeros_like(time)
        for start, end, tau in ((rise, fall, taus[0][code]), (rewake, stop + 1, taus[1][code])):
            awake = (time >= start) & (time < end)
            current[awake] = finals[code] * (1 - np.exp(-(time[awake] - start) / tau))
        traces.append(current)
    write_wrdata(folder / "wake.txt", time, en, *traces)


def test_wake_known_time(tmp_path):
    # one LSB of 63 is reached ln(63) time constants after EN rises
    wake_files(tmp_path, taus=((1e-6, 2e-6), (1e-6, 1e-6)))
    assert post.wake(str(tmp_path), 1.8)["wake_us"][0] == pytest.approx(2 * np.log(63), abs=0.02)


def test_wake_worst_in_both_orders(tmp_path):
    wake_files(tmp_path, taus=((3e-6, 1e-6), (1e-6, 1e-6)))
    assert post.wake(str(tmp_path), 1.8)["wake_us"][0] == pytest.approx(3 * np.log(63), abs=0.02)
    # the slower wake is the second one, after a sleep
    wake_files(tmp_path, taus=((1e-6, 1e-6), (1e-6, 3e-6)))
    assert post.wake(str(tmp_path), 1.8)["wake_us"][0] == pytest.approx(3 * np.log(63), abs=0.02)


def test_wake_stuck_drive_is_above_any_limit(tmp_path):
    # a bias that stays off after the second rise of EN
    wake_files(tmp_path, taus=((1e-6, 1e-6), (1e3, 1e3)))
    assert post.wake(str(tmp_path), 1.8)["wake_us"][0] == pytest.approx(25.0, abs=0.01)


def test_wake_wrong_level_is_above_any_limit(tmp_path):
    # settles, but 2 LSB away from the running value
    wake_files(tmp_path, finals=(-95e-6, 95e-6 - 2 * 190e-6 / 126))
    assert post.wake(str(tmp_path), 1.8)["wake_us"][0] > 24.8


def test_wake_short_window_fails(tmp_path):
    wake_files(tmp_path, edges=(5e-6, 15e-6, 40e-6))
    with pytest.raises(MeasurementError):
        post.wake(str(tmp_path), 1.8)


def test_wake_swapped_or_garbled_running_point_fails(tmp_path):
    wake_files(tmp_path, running=(95e-6, -95e-6))
    with pytest.raises(MeasurementError):
        post.wake(str(tmp_path), 1.8)
    wake_files(tmp_path)
    (tmp_path / "wake_run.txt").write_text("idrive1 -95e-6\n")
    with pytest.raises(MeasurementError):
        post.wake(str(tmp_path), 1.8)


def test_wake_missing_file_fails(tmp_path):
    wake_files(tmp_path)
    (tmp_path / "wake.txt").unlink()
    with pytest.raises(MeasurementError):
        post.wake(str(tmp_path), 1.8)


# ----------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------

def test_leak_steady_currents_and_settling(tmp_path):
    # tests/cases/leak.txt: EN falls at 11.5 us; after the pulse the low
    # electrode's current stays under 1 nA from 26.67 us, the high one's
    # from 19.83 us; from power-up the high one rises to 0.5 nA by 1 ms
    shutil.copyfile(CASES / "leak.txt", tmp_path / "leak.txt")
    figures = post.leak(str(tmp_path), 1.8)
    assert figures["leak_pulse_na"][0] == pytest.approx(0.31, rel=1e-9)
    assert figures["leak_up_na"][0] == pytest.approx(0.5, rel=1e-9)
    assert figures["leak_na"][0] == pytest.approx(0.5, rel=1e-9)
    assert figures["leak_settle_us"][0] == pytest.approx(26.0 + 2 / 3 - 11.5, abs=1e-6)


def leak_case(folder, change):
    columns = ["en", "vddup"] + list(post.LEAK_CURRENTS)
    time, trace = read(CASES / "leak.txt", columns)
    change(time, trace)
    write_wrdata(folder / "leak.txt", time, *[trace[name] for name in columns])


def test_leak_still_moving_fails(tmp_path):
    def rising(time, trace):
        trace["high_up"] = trace["high_up"] + np.where(time > 1e-3, (time - 1e-3) * 0.1e-6, 0.0)
    leak_case(tmp_path, rising)
    with pytest.raises(MeasurementError, match="not steady"):
        post.leak(str(tmp_path), 1.8)


def test_leak_without_pulse_or_sleep_fails(tmp_path):
    def idle(time, trace):
        trace["high_pulse"] = np.where(time < 11e-6, 1e-9, trace["high_pulse"])
    leak_case(tmp_path, idle)
    with pytest.raises(MeasurementError, match="never drove"):
        post.leak(str(tmp_path), 1.8)

    def awake(time, trace):
        trace["en"] = np.full_like(time, 1.8)
    leak_case(tmp_path, awake)
    with pytest.raises(MeasurementError):
        post.leak(str(tmp_path), 1.8)


def test_leak_above_band_is_given_the_window(tmp_path):
    def stuck(time, trace):
        trace["low_pulse"] = np.where(time > 11e-6, -2e-9, trace["low_pulse"])
    leak_case(tmp_path, stuck)
    figures = post.leak(str(tmp_path), 1.8)
    assert figures["leak_na"][0] == pytest.approx(2.0, rel=1e-9)
    assert figures["leak_settle_us"][0] == pytest.approx(2000 - 11.5, rel=1e-9)


# ----------------------------------------------------------------
# Noise shares
# ----------------------------------------------------------------

NOISE_PARTS = """onoise_total = 8.0e-06
onoise_total_r.xch.xcore.xdac.x12.x0.rbody_thermal = 3.0e-07
onoise_total_r.xch.xcore.xdac.x13.x0.rbody_thermal = 4.0e-07
onoise_total_r.xch.xcore.xdac.x13.x0.rbody_1overf = 0.000000e+00
onoise_total_r.xch.xcore.xbias.x22.x0.rbody_thermal = 1.2e-07
onoise_total_r.xch.xcore.xbias.x7.x0.rbody_thermal = 0.000000e+00
onoise_total_r.xch.xcore.xrx.x0.x0.rbody_thermal = 6.0e-07
onoise_total_rrx_thermal = 8.0e-07
"""


def test_noise_shares_add_up_by_block(tmp_path):
    for code in (127, 1):
        (tmp_path / f"noise_parts_c{code}").write_text(NOISE_PARTS)
    figures = post.noise(str(tmp_path))
    assert figures["string_na"] == [pytest.approx(0.5)] * 2
    assert figures["bias_resistor_na"] == [pytest.approx(0.12)] * 2
    assert figures["rx_floor_na"] == [pytest.approx(1.0)] * 2


def test_silent_or_missing_noise_share_fails(tmp_path):
    silent = NOISE_PARTS.replace("1.2e-07", "0.000000e+00")
    for code in (127, 1):
        (tmp_path / f"noise_parts_c{code}").write_text(silent)
    with pytest.raises(MeasurementError, match="bias resistor is silent"):
        post.noise(str(tmp_path))
    (tmp_path / "noise_parts_c127").write_text(NOISE_PARTS)
    (tmp_path / "noise_parts_c1").unlink()
    with pytest.raises(MeasurementError, match="no noise shares"):
        post.noise(str(tmp_path))
