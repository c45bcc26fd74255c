# =============================================================================
# test_benches.py
# Start-up and power-down figures from known waveforms
# =============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
STEP = 0.5e-9


def write_wrdata(path, time, *columns):
    table = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(path, table)


def clock(time, start, period, low=0.0, high=1.2):
    phase = ((time - start) % period) / period
    return np.where((time >= start) & (phase < 0.5), high, low)


def run(script, folder):
    return subprocess.run([sys.executable, str(ROOT / "bench" / script)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------
def startup_waves(bias_start=1.5e-6, ring_start=2.0e-6):
    time = np.arange(0, 6e-6, STEP)
    # branch settles as 1 - exp, within 5 % at bias_start + tau ln 20
    vres = np.where(time < bias_start, 0.0, 0.06 * (1 - np.exp(-(time - bias_start) / 0.2e-6)))
    period = np.where(time < ring_start + 1e-6, 50e-9, 62.5e-9)
    phase = np.cumsum(STEP / period) * (time >= ring_start)
    # n1 rests high, falls first, and clk rises half a period after the start
    clk = np.where(phase >= 0.5, np.where((phase - 0.5) % 1 < 0.5, 1.2, 0.0), 0.0)
    square = clk * 2.5
    vdd = np.minimum(time / 1e-6, 1.0) * 3.0
    n1 = np.where((time >= ring_start) & (phase % 1 > 0.1) & (phase % 1 < 0.45), 0.2, vdd)
    return time, vres, square, clk, vdd, clk, n1


def test_startup_times_of_known_waves(tmp_path):
    write_wrdata(tmp_path / "startup.data", *startup_waves())
    done = run("startup_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["bias_us"] == pytest.approx(1.5 + 0.2 * np.log(20), abs=0.01)
    # the period reaches 62.5 ns at 3 us, within one 50 ns period
    assert 2.95 <= result["ring_us"] <= 3.07
    assert result["ready_us"] == pytest.approx(max(result["bias_us"], result["ring_us"]))
    assert result["vres_mv"] == pytest.approx(60, rel=1e-3)
    # clk_out stays low until n1 first swings; the first periods are 50 ns of a settled 62.5 ns
    assert result["quiet_v"] == pytest.approx(0.0)
    assert result["start_ratio"] == pytest.approx(0.8, abs=0.01)


def test_startup_sees_clk_out_high_before_the_ring_runs(tmp_path):
    time, vres, square, clk, vdd, clk_out, n1 = startup_waves()
    early = clk_out + np.where((time > 1.2e-6) & (time < 1.8e-6), 1.2, 0.0)
    write_wrdata(tmp_path / "startup.data", time, vres, square, clk, vdd, early, n1)
    done = run("startup_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["quiet_v"] == pytest.approx(1.2)


def test_startup_without_full_swing_is_not_ready_within_the_run(tmp_path):
    time, vres, square, clk, vdd, clk_out, n1 = startup_waves()
    write_wrdata(tmp_path / "startup.data", time, vres, 0.5 + 0.4 * square, clk, vdd, clk_out, n1)
    done = run("startup_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "swings only" in done.stdout
    result = figures(done.stdout)
    assert result["ring_us"] == pytest.approx(time[-1] * 1e6)
    assert result["ready_us"] == pytest.approx(time[-1] * 1e6)


def test_startup_of_a_ring_that_never_starts(tmp_path):
    time, vres, square, clk, vdd, clk_out, n1 = startup_waves(ring_start=9e-6)
    write_wrdata(tmp_path / "startup.data", time, vres, square, clk, vdd, clk_out, n1)
    done = run("startup_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "not ready within the 5.9995 us run" in done.stdout
    result = figures(done.stdout)
    assert result["bias_us"] == pytest.approx(1.5 + 0.2 * np.log(20), abs=0.01)
    assert result["ready_us"] == pytest.approx(5.9995)


def test_startup_of_a_bias_still_rising_at_the_end(tmp_path):
    time, vres, square, clk, vdd, clk_out, n1 = startup_waves()
    rising = 0.06 * time / time[-1]
    write_wrdata(tmp_path / "startup.data", time, rising, square, clk, vdd, clk_out, n1)
    done = run("startup_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["bias_us"] == pytest.approx(5.9995)
    assert 2.95 <= result["ring_us"] <= 3.07
    assert result["ready_us"] == pytest.approx(5.9995)
    # the final value is the mean over the last microsecond
    assert result["vres_mv"] == pytest.approx(60 * 5.5 / 5.9995, rel=1e-3)


def test_startup_fails_on_missing_and_garbled_data(tmp_path):
    assert run("startup_post.py", tmp_path).returncode != 0
    (tmp_path / "startup.data").write_text("0 1 0\nnot a number\n")
    assert run("startup_post.py", tmp_path).returncode != 0


# -----------------------------------------------------------------------------
# Power-down
# -----------------------------------------------------------------------------
def powerdown_waves(stray_edges=2, idle_ua=0.5):
    time = np.arange(0, 14e-6, STEP)
    period = 62.5e-9
    running = (time < 4.5e-6 + stray_edges * period - period / 4) | (time >= 10.5e-6)
    clk = np.where(running, clock(time, 1.01e-6, period), 0.0)
    clk[(time >= 10.5e-6)] = clock(time, 10.5e-6, period)[(time >= 10.5e-6)]
    vres = np.where(time < 9.5e-6, 0.06, 0.06 * (1 - np.exp(-(time - 9.5e-6) / 0.2e-6)))
    isupply = np.where((time > 5.5e-6) & (time < 9.5e-6), -idle_ua * 1e-6, -60e-6)
    vdd = np.full_like(time, 3.0)
    return time, vres, clk, vdd, isupply


def test_powerdown_figures_of_known_waves(tmp_path):
    write_wrdata(tmp_path / "powerdown.data", *powerdown_waves(stray_edges=2, idle_ua=0.5))
    done = run("powerdown_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["edges_after_disable"] == 2
    assert result["idle_current_ua"] == pytest.approx(0.5, rel=1e-3)
    assert result["restart_us"] == pytest.approx(1.0, abs=0.07)
    assert result["restart_ratio"] == pytest.approx(1.0, abs=0.01)


def test_powerdown_sees_a_fast_restart(tmp_path):
    time, vres, clk, vdd, isupply = powerdown_waves()
    fast = (time >= 10.5e-6) & (time < 11e-6)
    clk[fast] = clock(time, 10.5e-6, 31.25e-9)[fast]
    write_wrdata(tmp_path / "powerdown.data", time, vres, clk, vdd, isupply)
    result = figures(run("powerdown_post.py", tmp_path).stdout)
    assert result["restart_ratio"] == pytest.approx(0.5, abs=0.02)


def test_powerdown_counts_more_stray_edges(tmp_path):
    write_wrdata(tmp_path / "powerdown.data", *powerdown_waves(stray_edges=7))
    result = figures(run("powerdown_post.py", tmp_path).stdout)
    assert result["edges_after_disable"] == 7


def test_powerdown_fails_on_missing_data(tmp_path):
    done = run("powerdown_post.py", tmp_path)
    assert done.returncode != 0
