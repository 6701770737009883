# ----------------------------------------------------------------
# test_post.py  bench post-processing on written files
# ----------------------------------------------------------------

import numpy as np
import pytest

from duira import post
from duira.wrdata import MeasurementError
from test_measure import LSB, logic, square_cycle


def write_wrdata(path, scale, *columns):
    rows = [" ".join(f"{value:.12e}" for pair in zip([x] * len(columns), values) for value in pair)
            for x, values in zip(scale, zip(*columns))]
    path.write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------
# Cycle
# ----------------------------------------------------------------

def cycle_files(folder, cathodic=-95e-6, anodic=96e-6, short_leak=0.0):
    time, current, edges = square_cycle(cathodic=cathodic, anodic=anodic)
    msb, lsb, short = logic(time, edges)
    switch = np.where(time >= edges[3], short_leak, 0.0)
    write_wrdata(folder / "cycle.txt", time, current - switch, switch, msb, lsb, short)


def test_cycle_figures(tmp_path):
    cycle_files(tmp_path, cathodic=-95e-6, anodic=97e-6)
    figures = post.cycle(str(tmp_path), 1.8, 63)
    assert figures["fs_ua"] == pytest.approx([97.0, 95.0], rel=1e-3)
    # edge tails of 0.2 us: the cathodic one counts, the anodic one after the short edge does not
    span, tau = 100e-6, 0.2e-6
    expected = 100 * (97 * (span - tau) - 95 * span) / (95 * (span - tau))
    assert figures["charge_pct"][0] == pytest.approx(expected, abs=0.05)
    assert figures["settle_lsb"][0] < 0.05


def test_cycle_uses_drive_current_after_short(tmp_path):
    # current returned through VMID after the short edge is part of the drive
    cycle_files(tmp_path, short_leak=5e-6)
    figures = post.cycle(str(tmp_path), 1.8, 63)
    assert figures["settle_lsb"][0] < 0.05


def test_cycle_short_run_fails(tmp_path):
    time, current, edges = square_cycle()
    keep = time < 260e-6
    msb, lsb, short = logic(time, edges)
    write_wrdata(tmp_path / "cycle.txt", time[keep], current[keep], 0 * current[keep], msb[keep], lsb[keep], short[keep])
    with pytest.raises(MeasurementError):
        post.cycle(str(tmp_path), 1.8, 63)


def test_cycle_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post.cycle(str(tmp_path), 1.8, 63)


def test_cycle_glitch_at_next_edge_is_guarded(tmp_path):
    time, current, edges = square_cycle(step=0.01e-6)
    msb, lsb, short = logic(time, edges)
    # a glitch 50 ns before the short edge lies in the guard; one at 300 ns does not
    near = (time > edges[3] - 60e-9) & (time < edges[3] - 40e-9)
    glitched = current + np.where(near, 20 * LSB, 0.0)
    write_wrdata(tmp_path / "cycle.txt", time, glitched, 0 * time, msb, lsb, short)
    assert post.cycle(str(tmp_path), 1.8, 63)["settle_lsb"][0] < 0.05
    far = (time > edges[3] - 310e-9) & (time < edges[3] - 290e-9)
    glitched = current + np.where(far, 20 * LSB, 0.0)
    write_wrdata(tmp_path / "cycle.txt", time, glitched, 0 * time, msb, lsb, short)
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

def compliance_files(folder, slope_1=0.0, slope_127=0.0, vdd=1.8, tlevel=1e-6, tcode=4e-6):
    levels = 0.35 + 0.05 * np.arange(25)
    sweep = tcode + len(levels) * tlevel
    time = np.arange(0, 2 * sweep + 1e-12, tlevel / 100)
    velec, iz, irx = (np.zeros_like(time) for _ in range(3))
    for index, (full, slope) in enumerate(((-100e-6, slope_1), (100e-6, slope_127))):
        local = time - index * sweep - tcode
        level = np.clip(np.floor(local / tlevel).astype(int), 0, len(levels) - 1)
        inside = (local >= 0) & (local < len(levels) * tlevel)
        velec[inside] = levels[level[inside]]
        iz[inside] = full * (1 + slope * (velec[inside] - vdd / 2))
        irx[inside] = full
        # a glitch at the start of every level, which the settled window must skip
        glitch = inside & (local - level * tlevel < 0.3 * tlevel)
        iz[glitch] *= 1.5
    write_wrdata(folder / "compliance.txt", time, velec, iz, irx)


def test_compliance_in_both_orders(tmp_path):
    compliance_files(tmp_path, slope_1=0.01, slope_127=0.02)
    assert post.compliance(str(tmp_path), 0.5, 1.3)["change_pct"] == pytest.approx([0.8, 1.6], rel=0.02)
    compliance_files(tmp_path, slope_1=0.02, slope_127=0.01)
    assert post.compliance(str(tmp_path), 0.5, 1.3)["change_pct"] == pytest.approx([1.6, 0.8], rel=0.02)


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
