import math

import numpy as np
import pytest

from routedtank.tank import (HalfCircuit, TankError, lock_time, series, single_ended_peak, startup_time,
                             static_phase_error_deg, tuning_range)

INDUCTANCE = 1e-9
C1, C2, C_OUT = 2e-12, 2e-12, 0.5e-12
C_TANK = C_OUT + C1 * C2 / (C1 + C2)


def half(series_r=0.0, g_out=0.0, negative_g=0.0, core_c=None, c1=C1, c2=C2):
    core_g = np.array([[0.0, 0.0], [0.0, -negative_g]])
    core_c = np.zeros((2, 2)) if core_c is None else core_c
    return HalfCircuit(INDUCTANCE, series_r, c1, c2, C_OUT, g_out, core_g, core_c)


# modes

def test_lossless_tank_rings_at_l_and_the_output_capacitance_with_c1_in_series_with_c2():
    frequency, growth = half().oscillation()
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(INDUCTANCE * C_TANK)), rel=1e-9)
    assert abs(growth) < 1e-6 * frequency


@pytest.mark.parametrize("series_r,g_out", [(1.0, 1e-3), (0.5, 2e-3), (2.0, 0.5e-3)])
def test_lossy_tank_decays_at_the_sum_of_its_parallel_and_series_rates(series_r, g_out):
    frequency, growth = half(series_r, g_out).oscillation()
    assert growth == pytest.approx(-(g_out / (2 * C_TANK) + series_r / (2 * INDUCTANCE)), rel=0.01)
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(INDUCTANCE * C_TANK)), rel=0.01)


@pytest.mark.parametrize("margin,grows", [(1.01, True), (0.99, False)])
def test_negative_conductance_grows_only_past_the_losses(margin, grows):
    # the series resistance is seen at resonance as a parallel R C / L
    losses = 1e-3 + 1.0 * C_TANK / INDUCTANCE
    growth = half(1.0, 1e-3, margin * losses).oscillation()[1]
    assert (growth > 0) == grows


def test_overdamped_half_circuit_has_no_oscillating_mode():
    with pytest.raises(TankError, match="0 oscillating modes"):
        half(g_out=1.0).oscillation()


@pytest.mark.parametrize("c1,c2,core_c", [
    (0.0, 0.0, None),
    (C1, C2, np.array([[-(C1 + C2), C1], [C1, -C1]])),
])
def test_singular_capacitance_matrix_raises(c1, c2, core_c):
    with pytest.raises(TankError, match="singular"):
        half(g_out=1e-3, c1=c1, c2=c2, core_c=core_c).modes()


# loop gain

@pytest.mark.parametrize("negative_g,g_out", [(3e-3, 2e-3), (2e-3, 3e-3)])
def test_loop_gain_of_a_negative_conductance_is_its_ratio_to_the_loss(negative_g, g_out):
    gain = half(g_out=g_out, negative_g=negative_g).loop_gain()
    assert gain == pytest.approx(negative_g / g_out, rel=0.01)
    assert (gain > 1) == (negative_g > g_out)


def test_loop_gain_counts_the_series_resistance_as_a_loss():
    losses = 1e-3 + 1.0 * C_TANK / INDUCTANCE
    assert half(1.0, 1e-3, 3e-3).loop_gain() == pytest.approx(3e-3 / losses, rel=0.01)


def test_loop_gain_just_under_a_thousand_is_found():
    assert half(g_out=1e-6, negative_g=999e-6).loop_gain() == pytest.approx(999, rel=0.01)


def test_core_that_grows_at_a_thousandth_raises():
    with pytest.raises(TankError, match="thousandth"):
        half(g_out=1e-6, negative_g=1001e-6).loop_gain()


def test_core_that_never_grows_raises():
    with pytest.raises(TankError, match="does not grow"):
        half(g_out=1e-3).loop_gain()


def test_loop_gain_just_under_a_thousandth_raises():
    with pytest.raises(TankError, match="does not grow"):
        half(g_out=1e-3, negative_g=1e-3 / 1001).loop_gain()


def test_loop_gain_just_over_a_thousandth_is_found():
    assert half(g_out=1e-3, negative_g=1e-3 / 999).loop_gain() == pytest.approx(1 / 999, rel=0.01)


# tuning range

@pytest.mark.parametrize("frequencies", [[4.5e9, 5.0e9, 5.5e9], [5.5e9, 5.0e9, 4.5e9], [5.0e9, 5.5e9, 4.5e9]])
def test_tuning_range_is_the_span_over_its_centre_in_any_order(frequencies):
    assert tuning_range(frequencies) == pytest.approx(20.0)


@pytest.mark.parametrize("frequencies", [[0.0, 5e9], [5e9, 0.0], [-1e9, 5e9], [5e9, -1e9]])
def test_tuning_range_of_a_zero_or_negative_frequency_raises(frequencies):
    with pytest.raises(TankError):
        tuning_range(frequencies)


def test_tuning_range_of_no_frequencies_raises():
    with pytest.raises(ValueError):
        tuning_range([])


@pytest.mark.parametrize("frequencies", [[5e9, math.nan], [math.nan, 5e9]])
def test_tuning_range_of_a_frequency_that_is_not_a_number_raises(frequencies):
    with pytest.raises(TankError):
        tuning_range(frequencies)


# amplitude, start-up and phase

def test_single_ended_peak_of_1_ma_into_500_ohm():
    assert single_ended_peak(1e-3, 500.0) == pytest.approx(2 / math.pi * 0.5)


@pytest.mark.parametrize("growth", [0.0, -1e8])
def test_startup_time_without_growth_is_infinite(growth):
    assert startup_time(growth, 1e-12, 0.3) == math.inf


def test_startup_time_from_kt_over_c_to_the_peak():
    # sqrt(kT/C) is 64.37 uV at 27 C and 1 pF, ln(0.3 V / 64.37 uV) is 8.447,
    # so 8.447 ns at 1e9/s after the tail's 1 ns
    assert startup_time(1e9, 1e-12, 0.3) == pytest.approx(9.447e-9, rel=1e-3)


def test_startup_time_of_a_growth_that_is_not_a_number_raises():
    with pytest.raises(ValueError):
        startup_time(math.nan, 1e-12, 0.3)


def test_static_phase_error_is_omega_tau_times_the_offset():
    expected = math.degrees(2 * math.pi * 5e9 * 3e-9 * 1e-4)
    assert static_phase_error_deg(5e9, 3e-9, 1e-4) == pytest.approx(expected)
    assert expected == pytest.approx(0.54)


def test_lock_time_of_a_figure_is_the_inverse_of_the_static_phase_error():
    # 1 % of tank capacitance is 0.5 % of frequency: 90 deg per % at 5 GHz is 10 ns
    assert lock_time(90.0, 5e9) == pytest.approx(10e-9)
    for figure, frequency in ((90.0, 5e9), (12.0, 6.2e9)):
        assert static_phase_error_deg(frequency, lock_time(figure, frequency), 0.005) == pytest.approx(figure)


def test_series_capacitance_of_unequal_values():
    assert series(1e-12, 3e-12) == pytest.approx(0.75e-12)
    assert series(3e-12, 1e-12) == pytest.approx(0.75e-12)
