# =============================================================================
# test_noise.py
# Jitter estimate from .noise against known spectra
# =============================================================================

import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from aldtick import noise

FREQUENCY = np.logspace(1, 9, 81)
CONDITIONS = {"header": Path("/nowhere/header.spice"), "netlist": Path("/nowhere/cells.spice"), "vdd_logic": 1.2}


def flat(level):
    return np.full(FREQUENCY.shape, level)


def write_raw(path, names, values, flags="real", data=None):
    values = np.asarray(values, dtype="<f8")
    lines = ["Title: * test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    header = ("\n".join(lines) + "\nBinary:\n").encode("ascii")
    path.write_bytes(header + (values.tobytes() if data is None else data))


def noise_raw(path, total, flicker, inputs):
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise_n.xdut.xring.x6.nsg13_hv_nmos_flicker", "onoise_n.xdut.xring.x6.nsg13_hv_nmos_idid"]
    write_raw(path, names, np.column_stack([FREQUENCY, inputs, total, flicker, total - flicker]))


def synthetic_run(total=8e-24, own=6e-25, own_flicker=0.0, trip_input=5e-16, trip_flicker=0.0):
    part = {"frequency": FREQUENCY}
    return {
        "trip_level": 2.25, "stage_current": 5e-6, "node_capacitance": 50e-15, "held_current": 5e-6,
        "vbn_level": 0.77, "trip_output": 1.5,
        "total": {**part, "total": flat(total), "flicker": flat(own_flicker), "input": flat(1.0)},
        "own": {**part, "total": flat(own), "flicker": flat(own_flicker), "input": flat(1.0)},
        "trip": {**part, "total": flat(1e-12), "flicker": flat(1e-12 * trip_flicker), "input": flat(trip_input)},
    }


# -----------------------------------------------------------------------------
# Integration
# -----------------------------------------------------------------------------
def test_window_weight_is_sinc_squared_then_its_mean():
    window = 10e-9
    assert noise.window_weight(0.0, window) == pytest.approx(1.0)
    assert noise.window_weight(0.5 / window, window) == pytest.approx((2 / math.pi) ** 2)
    assert noise.window_weight(1.0 / window, window) == pytest.approx(0.0, abs=1e-12)
    assert noise.window_weight(10 / window, window) == pytest.approx(1 / (2 * (10 * math.pi) ** 2))


def test_flat_density_through_sinc_squared_gives_one_over_two_t():
    frequency = np.logspace(0, 12, 121)
    window = 10e-9
    variance = noise.windowed_variance(frequency, np.full(frequency.shape, 1e-24), window, lowest=1.0, highest=1e12)
    assert variance == pytest.approx(1e-24 / (2 * window), rel=5e-3)


def test_flicker_density_in_a_short_window_gives_a_logarithm():
    frequency = np.logspace(1, 6, 11)
    variance = noise.windowed_variance(frequency, 1e-20 / frequency, 1e-15, lowest=10.0, highest=1e6)
    assert variance == pytest.approx(1e-20 * math.log(1e5), rel=1e-3)


def test_white_stage_noise_over_one_fall():
    density, fall, current = 4e-25, 7e-9, 5e-6
    variance = noise.fall_variance(FREQUENCY, flat(density), current, fall)
    assert variance == pytest.approx(density * fall / (2 * current ** 2), rel=0.03)
    assert math.sqrt(variance) == pytest.approx(7.48e-12, rel=0.02)


def test_shared_noise_stretches_the_fall_share():
    density, current, fall_total, period = 8e-24, 5e-6, 37e-9, 62e-9
    variance = noise.shared_variance(FREQUENCY, flat(density), current, fall_total, period)
    assert variance == pytest.approx((fall_total / current) ** 2 * density / (2 * period), rel=5e-3)


def test_edge_noise_over_the_rise_and_the_slew():
    density, slew, rise = 5e-16, 0.1e9, 5e-9
    variance = noise.edge_variance(FREQUENCY, flat(density), slew, rise)
    assert variance == pytest.approx(density / (2 * rise) / slew ** 2, rel=0.01)


def test_band_must_be_covered():
    with pytest.raises(noise.NoiseError):
        noise.windowed_variance(FREQUENCY[5:], flat(1e-24)[5:], 1e-9)
    with pytest.raises(noise.NoiseError):
        noise.windowed_variance(FREQUENCY, flat(np.nan), 1e-9)
    with pytest.raises(noise.NoiseError):
        noise.windowed_variance(FREQUENCY, -flat(1e-24), 1e-9)


def test_shared_part_in_both_orders():
    total = np.array([3.0, 1.0, 2.0])
    own = np.array([1.0, 3.0, 2.0])
    assert list(noise.shared_part(total, own)) == [2.0, 0.0, 0.0]
    assert list(noise.shared_part(own, total)) == [0.0, 2.0, 0.0]


# -----------------------------------------------------------------------------
# Parts and sum
# -----------------------------------------------------------------------------
def test_parts_and_their_sum_from_flat_spectra():
    period, fall, vdd = 62e-9, 7e-9, 3.0
    result = noise.combine(synthetic_run(), vdd, period, fall)
    slew, rise = 5e-6 / 50e-15, period / 5 - fall
    stage = 5 * 6e-25 * fall / (2 * 25e-12)
    shared = (5 * fall / 5e-6) ** 2 * (8e-24 - 6e-25) / (2 * period)
    trip = 5 * 5e-16 / (2 * rise) / slew ** 2
    assert result["stage_ps"] == pytest.approx(math.sqrt(stage) * 1e12, rel=0.02)
    assert result["shared_ps"] == pytest.approx(math.sqrt(shared) * 1e12, rel=0.01)
    assert result["trip_ps"] == pytest.approx(math.sqrt(trip) * 1e12, rel=0.01)
    assert result["jitter_ps"] == pytest.approx(math.sqrt(
        result["stage_ps"] ** 2 + result["shared_ps"] ** 2 + result["trip_ps"] ** 2))
    assert result["slew_v_per_ns"] == pytest.approx(0.1)
    assert result["ramp_ns"] == pytest.approx(7.5)
    assert result["rise_ns"] == pytest.approx(5.4)
    assert result["stage_flicker_ps"] == pytest.approx(0.0, abs=1e-9)
    assert result["shared_flicker_ps"] == pytest.approx(0.0, abs=1e-9)


def test_shared_noise_is_never_negative_when_own_exceeds_total():
    swapped = noise.combine(synthetic_run(total=6e-25, own=8e-24), 3.0, 62e-9, 7e-9)
    assert swapped["shared_ps"] == pytest.approx(0.0, abs=1e-9)
    assert swapped["jitter_ps"] == pytest.approx(math.hypot(swapped["stage_ps"], swapped["trip_ps"]))


def test_flicker_share_is_bounded_by_its_part_in_both_orders():
    more = synthetic_run(total=8e-24, own=6e-25, own_flicker=0.0)
    more["total"]["flicker"] = flat(9e-24)
    result = noise.combine(more, 3.0, 62e-9, 7e-9)
    assert result["shared_flicker_ps"] == pytest.approx(result["shared_ps"])
    less = synthetic_run(total=8e-24, own=6e-25, own_flicker=0.0)
    less["total"]["flicker"] = flat(2e-24)
    result = noise.combine(less, 3.0, 62e-9, 7e-9)
    assert result["shared_flicker_ps"] == pytest.approx(result["shared_ps"] * math.sqrt(2e-24 / 7.4e-24), rel=1e-3)


def test_trip_flicker_follows_the_output_share():
    result = noise.combine(synthetic_run(trip_flicker=0.25), 3.0, 62e-9, 7e-9)
    assert result["trip_flicker_ps"] == pytest.approx(result["trip_ps"] / 2, rel=1e-6)


@pytest.mark.parametrize("period, fall", [(62e-9, 13e-9), (62e-9, 0.0), (-62e-9, 7e-9)])
def test_falls_that_do_not_fit_the_period_raise(period, fall):
    with pytest.raises(noise.NoiseError):
        noise.combine(synthetic_run(), 3.0, period, fall)


@pytest.mark.parametrize("name, value", [("held_current", 5.1e-6), ("held_current", 4.9e-6),
                                         ("stage_current", -5e-6), ("node_capacitance", -50e-15),
                                         ("trip_level", 3.2), ("trip_output", 0.1),
                                         ("trip_output", 2.9)])
def test_operating_points_that_do_not_hold_raise(name, value):
    run = synthetic_run()
    run[name] = value
    with pytest.raises(noise.NoiseError):
        noise.combine(run, 3.0, 62e-9, 7e-9)


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------
def test_raw_file_round_trip(tmp_path):
    path = tmp_path / "run.raw"
    noise_raw(path, flat(2e-24), flat(5e-25), flat(3e-16))
    result = noise.spectra(path)
    assert np.allclose(result["frequency"], FREQUENCY)
    assert np.allclose(result["total"], 2e-24)
    assert np.allclose(result["flicker"], 5e-25)
    assert np.allclose(result["input"], 3e-16)


def test_missing_and_garbled_raw_files_raise(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.spectra(tmp_path / "none.raw")

    path = tmp_path / "short.raw"
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_x_flicker"]
    write_raw(path, names, np.ones((4, 4)), data=np.ones(13).tobytes())
    with pytest.raises(noise.NoiseError):
        noise.spectra(path)

    path = tmp_path / "text.raw"
    path.write_text("Title: * test\nNo. Variables: 2\nValues:\n0 1 2\n")
    with pytest.raises(noise.NoiseError):
        noise.spectra(path)

    path = tmp_path / "nan.raw"
    noise_raw(path, flat(np.nan), flat(5e-25), flat(3e-16))
    with pytest.raises(noise.NoiseError):
        noise.spectra(path)

    path = tmp_path / "complex.raw"
    write_raw(path, names, np.ones((4, 4)), flags="complex")
    with pytest.raises(noise.NoiseError):
        noise.spectra(path)


def test_raw_without_device_sources_or_totals_raises(tmp_path):
    path = tmp_path / "totals.raw"
    write_raw(path, ["frequency", "inoise_spectrum", "onoise_spectrum"], np.ones((4, 3)))
    with pytest.raises(noise.NoiseError):
        noise.spectra(path)
    path = tmp_path / "input.raw"
    write_raw(path, ["frequency", "onoise_spectrum", "onoise_x_flicker"], np.ones((4, 3)))
    with pytest.raises(noise.NoiseError):
        noise.spectra(path)


def test_printed_figures_must_all_be_numbers():
    log = "\n".join(f"{name} = 1.5e+00" for name in noise.FIGURES)
    assert noise.figures(log) == {name: 1.5 for name in noise.FIGURES}
    with pytest.raises(noise.NoiseError):
        noise.figures(log.replace("trip_output = 1.5e+00", ""))
    with pytest.raises(noise.NoiseError):
        noise.figures(log.replace("trip_output = 1.5e+00", "trip_output = nan"))
    with pytest.raises(noise.NoiseError):
        noise.figures(log.replace("trip_output = 1.5e+00", "trip_output = 1.5e+0x"))


@pytest.mark.parametrize("line", ["Error: measure  trip  when(WHEN) : out of interval",
                                  " meas dc trip when v(xdut.n2)=1.5 cross=1 failed!",
                                  "noise simulation(s) aborted",
                                  "Warning from checkvalid: vector trip is not available or has zero length.",
                                  "Using KLU as Direct Linear Solver"])
def test_ngspice_failures_in_the_log_raise(line):
    with pytest.raises(noise.NoiseError):
        noise.check_log(f"Using SPARSE 1.3 as Direct Linear Solver\n{line}\n", "noise.sp")


def test_clean_sparse_log_passes():
    noise.check_log("Note: Starting dynamic gmin stepping\nUsing SPARSE 1.3 as Direct Linear Solver\n", "noise.sp")
    with pytest.raises(noise.NoiseError):
        noise.check_log("Note: no solver line\n", "noise.sp")


# -----------------------------------------------------------------------------
# Deck and run
# -----------------------------------------------------------------------------
def test_deck_uses_the_sparse_solver_one_thread_and_the_code():
    text = noise.deck(CONDITIONS, 18, 3.0, 27.0, "noise")
    assert ".option sparse" in text and "klu" not in text.lower()
    assert "set num_threads=1" in text
    assert "vcode4 code4_source 0 1.2" in text and "vcode1 code1_source 0 1.2" in text
    assert "vcode0 code0_source 0 0" in text and "vcode3 code3_source 0 0" in text
    assert ".temp 27" in text


def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


def test_run_with_good_output_reads_figures_and_spectra(tmp_path, monkeypatch):
    log = "\\n".join(["Using SPARSE 1.3 as Direct Linear Solver", *(f"{name} = 1.0" for name in noise.FIGURES)])
    templates = tmp_path / "templates"
    templates.mkdir()
    for part in ("total", "own", "trip"):
        noise_raw(templates / f"{part}.raw", flat(2e-24), flat(5e-25), flat(3e-16))
    copies = "".join(f"cp {templates}/{part}.raw noise_{part}.raw\n" for part in ("total", "own", "trip"))
    fake_ngspice(tmp_path, f'{copies}printf "{log}\\n"\n')
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    run = noise.simulate({**CONDITIONS, "folder": tmp_path}, 18, 3.0, 27.0)
    assert run["trip_output"] == 1.0
    assert np.allclose(run["own"]["flicker"], 5e-25)
    assert not list(tmp_path.glob("noise_*.raw"))


def test_run_without_raw_output_raises(tmp_path, monkeypatch):
    log = "\\n".join(["Using SPARSE 1.3 as Direct Linear Solver", *(f"{name} = 1.0" for name in noise.FIGURES)])
    fake_ngspice(tmp_path, f'printf "{log}\\n"\n')
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(noise.NoiseError):
        noise.simulate({**CONDITIONS, "folder": tmp_path}, 18, 3.0, 27.0)


def test_run_with_garbled_raw_output_raises(tmp_path, monkeypatch):
    log = "\\n".join(["Using SPARSE 1.3 as Direct Linear Solver", *(f"{name} = 1.0" for name in noise.FIGURES)])
    garble = "".join(f'printf "Binary:\\n0123" > noise_{part}.raw\n' for part in ("total", "own", "trip"))
    fake_ngspice(tmp_path, f'{garble}printf "{log}\\n"\n')
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(noise.NoiseError):
        noise.simulate({**CONDITIONS, "folder": tmp_path}, 18, 3.0, 27.0)


def test_run_that_exits_with_an_error_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, 'echo "Error: no such file"\nexit 1\n')
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(noise.NoiseError):
        noise.simulate({**CONDITIONS, "folder": tmp_path}, 18, 3.0, 27.0)
