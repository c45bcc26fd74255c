# =============================================================================
# test_model.py
# Model equations, fits and records against known answers
# =============================================================================

import numpy as np
import pytest

from aldtick import model, records

KNOWN = model.Parameters(
    chain_current_a=3.0e-6, chain_supply_coefficient=0.03, dac_base_units=85.0, bank_units=116.0,
    fall_charge_c=33e-15, fall_charge_slope=0.1, fall_charge_curvature=-0.02,
    rise_delay_s=3e-9, rise_exponent=0.5)


# -----------------------------------------------------------------------------
# Equations
# -----------------------------------------------------------------------------
def test_period_of_known_parameters():
    # code 31 at 3.0 V: ratio 116 / 85, current 3 uA x 116 / 85
    current = 3.0e-6 * 116 / 85
    expected = 5 * (33e-15 / current + 3e-9)
    assert model.period(31, 3.0, KNOWN) == pytest.approx(expected, rel=1e-12)
    assert model.frequency(31, 3.0, KNOWN) == pytest.approx(1 / expected, rel=1e-12)


def test_supply_terms_have_their_signs():
    # current up 3 %/V, charge up 10 %/V less 2 %/V^2, rise delay as vdd^-0.5
    assert model.stage_current(0, 3.6, KNOWN) / model.stage_current(0, 3.0, KNOWN) == pytest.approx(1.018)
    assert model.fall_charge(2.4, KNOWN) / KNOWN.fall_charge_c == pytest.approx(1 - 0.06 - 0.0072)
    assert model.rise_delay(2.4, KNOWN) == pytest.approx(3e-9 * (2.4 / 3.0) ** -0.5)


def test_frequency_rises_with_code():
    table = model.frequency(model.CODES, 3.0, KNOWN)
    assert np.all(np.diff(table) > 0)


def test_steps_of_a_known_table():
    assert model.steps_pct([10.0, 10.2, 10.2 * 1.015]) == pytest.approx([2.0, 1.5])


# -----------------------------------------------------------------------------
# Worst picks
# -----------------------------------------------------------------------------
def test_largest_error_in_both_orders():
    assert model.largest_error_pct([10.1, 9.7], [10.0, 10.0]) == pytest.approx(3.0)
    assert model.largest_error_pct([9.7, 10.1], [10.0, 10.0]) == pytest.approx(3.0)


def test_largest_error_needs_matched_points():
    with pytest.raises(ValueError):
        model.largest_error_pct([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        model.largest_error_pct([], [])


def test_measured_pair_replaces_the_model_step():
    table = 10.0 * 1.01 ** np.arange(32)
    assert model.largest_step_pct(table, {}) == pytest.approx(1.0)
    assert model.largest_step_pct(table, {15: (10.0, 10.25)}) == pytest.approx(2.5)
    assert model.largest_step_pct(table, {15: (10.0, 10.25), 7: (10.0, 10.1)}) == pytest.approx(2.5)
    assert model.largest_step_pct(table, {7: (10.0, 10.25), 15: (10.0, 10.1)}) == pytest.approx(2.5)


def test_a_falling_pair_counts_as_a_step():
    table = 10.0 * 1.01 ** np.arange(32)
    assert model.largest_step_pct(table, {23: (10.0, 9.7)}) == pytest.approx(3.0)


def test_bad_pairs_raise():
    table = 10.0 * 1.01 ** np.arange(32)
    with pytest.raises(ValueError):
        model.largest_step_pct(table, {31: (1.0, 1.0)})
    with pytest.raises(ValueError):
        model.largest_step_pct(table, {3: (0.0, 1.0)})
    with pytest.raises(ValueError):
        model.largest_step_pct(table[:20], {})


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------
def test_chain_fit_recovers_known_parameters():
    codes = np.repeat([0, 4, 18, 27, 31], 5)
    vdds = np.tile([2.4, 2.7, 3.0, 3.3, 3.6], 5)
    currents = model.stage_current(codes, vdds, KNOWN)
    fit = model.fit_chain(codes, vdds, currents)
    assert fit["chain_current_a"] == pytest.approx(3.0e-6, rel=1e-4)
    assert fit["chain_supply_coefficient"] == pytest.approx(0.03, rel=1e-3)
    assert fit["dac_base_units"] == pytest.approx(85.0, rel=1e-3)
    assert fit["bank_units"] == pytest.approx(116.0, rel=1e-3)


def test_ring_fit_recovers_known_parameters():
    vdds = np.repeat([2.4, 2.7, 3.0, 3.3, 3.6], 3)
    currents = np.tile([2.2e-6, 3.0e-6, 4.1e-6], 5)
    step = vdds - 3.0
    periods = 5 * (33e-15 * (1 + 0.1 * step - 0.02 * step ** 2) / currents + 3e-9 * (vdds / 3.0) ** -0.5)
    fit = model.fit_ring(currents, vdds, periods)
    assert fit["fall_charge_c"] == pytest.approx(33e-15, rel=1e-4)
    assert fit["fall_charge_slope"] == pytest.approx(0.1, rel=1e-3)
    assert fit["rise_delay_s"] == pytest.approx(3e-9, rel=1e-3)
    assert fit["rise_exponent"] == pytest.approx(0.5, rel=1e-2)


def test_fits_refuse_too_few_or_bad_points():
    with pytest.raises(ValueError):
        model.fit_chain([0, 31], [3.0, 3.0], [1e-6, 2e-6])
    with pytest.raises(ValueError):
        model.fit_chain([0, 4, 18, 31], [3.0] * 4, [1e-6, -1e-6, 2e-6, 3e-6])
    with pytest.raises(ValueError):
        model.fit_ring([1e-6] * 4, [3.0] * 4, [60e-9] * 4)


# -----------------------------------------------------------------------------
# Parameter file and bench output
# -----------------------------------------------------------------------------
FIT_OUTPUT = "\n".join(f"{name} = {value!r}" for name, value in vars(KNOWN).items())


def test_fit_output_reads_back():
    assert records.fitted_point(FIT_OUTPUT + "\nCPU time of the ngspice runs: 12 s\n") == vars(KNOWN)


def test_missing_parameter_fails():
    text = "\n".join(line for line in FIT_OUTPUT.splitlines() if not line.startswith("rise_exponent"))
    with pytest.raises(ValueError, match="rise_exponent"):
        records.fitted_point(text)


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        records.fitted_point(FIT_OUTPUT.replace("= 3e-09", "= 3e-09 ns"))


def test_parameter_file_interpolates_in_temperature(tmp_path):
    warm = {**vars(KNOWN), "rise_delay_s": 4e-9}
    text = "[point.tt_-40]\n" + "\n".join(f"{k} = {v!r}" for k, v in vars(KNOWN).items())
    text += "\n[point.tt_85]\n" + "\n".join(f"{k} = {v!r}" for k, v in warm.items()) + "\n"
    path = tmp_path / "parameters.toml"
    path.write_text(text)
    sets = model.load(path)
    assert model.at_temperature(sets, "tt", 22.5).rise_delay_s == pytest.approx(3.5e-9)
    with pytest.raises(ValueError):
        model.at_temperature(sets, "tt", 100.0)
    with pytest.raises(KeyError):
        model.at_temperature(sets, "ff", 27.0)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.toml"
    path.write_text("[point.tt_27]\nchain_current_a = 3e-6\n")
    with pytest.raises(KeyError):
        model.load(path)
    path.write_text("[point.tt_27\n")
    with pytest.raises(Exception):
        model.load(path)


# -----------------------------------------------------------------------------
# Search with count quantisation
# -----------------------------------------------------------------------------
def test_counts_of_known_frequencies():
    # 16.0 MHz gives exactly 64 edges in 4 us; 16.3 MHz gives 65.2
    assert records.window_count(16.0e6, 0.0) == 64
    assert records.window_count(16.3e6, 0.0) == 65
    assert records.window_count(16.3e6, 0.9) == 66
    assert records.window_count(15.9e6, 0.0) == 63


def test_search_keeps_the_highest_code_that_counts_64():
    table = 14.0e6 * 1.01 ** np.arange(32)
    code = records.calibrated_code(table, 0.0)
    assert records.window_count(table[code], 0.0) <= 64
    assert records.window_count(table[code + 1], 0.0) > 64
    assert table[code] < 16.25e6


def test_calibrated_error_takes_the_worst_phase():
    table = 14.0e6 * 1.01 ** np.arange(32)
    error, codes = records.calibrated_error_pct(table)
    assert error == pytest.approx(max(abs(table[c] / 16e6 - 1) * 100 for c in codes))
    assert len(codes) >= 1
