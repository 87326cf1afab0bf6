"""Tests of the static measurements."""

import numpy as np
import pytest

from benches.measure import inl_dnl, weight_error_rms


def test_ideal_ramp_is_flat():
    inl, dnl = inl_dnl(np.arange(256) * 39.2e-9)
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9


def test_one_step_error_gives_known_inl_and_dnl():
    output = np.arange(256, dtype=float)
    output[100:] += 0.5            # a half-LSB jump at code 100, end points shift the line
    inl, dnl = inl_dnl(output)
    lsb = 255.5 / 255
    assert dnl[99] == pytest.approx(1.5 / lsb - 1, abs=1e-9)
    assert np.argmax(np.abs(inl)) == 100
    assert inl[100] == pytest.approx(100.5 / lsb - 100, abs=1e-9)
    assert inl[99] == pytest.approx(99 / lsb - 99, abs=1e-9)


def test_inl_sign_follows_bow():
    bow = np.arange(256) + 2.0 * np.sin(np.pi * np.arange(256) / 255)
    inl, _ = inl_dnl(bow)
    assert inl[128] == pytest.approx(2.0, abs=0.01)
    inl_down, _ = inl_dnl(np.arange(256) - 2.0 * np.sin(np.pi * np.arange(256) / 255))
    assert inl_down[128] == pytest.approx(-2.0, abs=0.01)


def test_lsb_is_measured_full_scale():
    # a gain error of a factor 2 must not show as INL
    inl, dnl = inl_dnl(2.0 * np.arange(256))
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9


def test_worst_dnl_picked_in_both_orders():
    up = np.arange(256, dtype=float)
    up[10:] += 0.3
    up[200:] -= 0.6
    _, dnl = inl_dnl(up)
    assert np.max(np.abs(dnl)) == pytest.approx(abs(dnl[199]))
    down = np.arange(256, dtype=float)
    down[10:] -= 0.6
    down[200:] += 0.3
    _, dnl = inl_dnl(down)
    assert np.max(np.abs(dnl)) == pytest.approx(abs(dnl[9]))


@pytest.mark.parametrize("bad", [[], [1.0, 2.0], [0.0, np.nan, 2.0], [3.0, 2.0, 1.0]])
def test_garbled_curve_fails(bad):
    with pytest.raises(ValueError):
        inl_dnl(bad)


def test_weight_error_zero_for_scaled_copy():
    currents = np.array([1.0, 2.0, 3.9, 8.1])
    assert weight_error_rms(10 * currents, currents) == pytest.approx(0.0, abs=1e-12)


def test_weight_error_known_value():
    weights = np.array([100.0, 155.0])
    currents = np.array([110.0, 145.0])
    # both already add up to 255, so the rms error is 10 LSB
    assert weight_error_rms(weights, currents) == pytest.approx(10.0)
    assert weight_error_rms(currents, weights) == pytest.approx(10.0)


@pytest.mark.parametrize("weights,currents", [([1.0, 2.0], [1.0]), ([], []), ([1.0, np.nan], [1.0, 2.0]),
                                              ([0.0, 0.0], [1.0, 2.0])])
def test_weight_error_garbled_fails(weights, currents):
    with pytest.raises(ValueError):
        weight_error_rms(weights, currents)


def test_window_mean_of_a_square_wave():
    from benches.measure import window_mean
    time = np.array([0.0, 1.0, 1.0, 2.0, 2.0, 3.0, 3.0, 4.0])
    wave = np.array([9.0, 9.0, 1.0, 1.0, 3.0, 3.0, 1.0, 1.0])
    # from t = 1 the wave is 1, 3, 1 for a unit time each: mean 5/3
    assert window_mean(time, wave, 1.0) == pytest.approx(5.0 / 3.0)
    assert window_mean(time, -wave, 1.0) == pytest.approx(-5.0 / 3.0)


@pytest.mark.parametrize("time,wave,start", [([0.0, 1.0], [1.0], 0.0), ([0.0, 1.0], [1.0, np.nan], 0.0),
                                             ([1.0, 0.0], [1.0, 2.0], 0.0), ([0.0, 1.0], [1.0, 2.0], 5.0)])
def test_window_mean_garbled_fails(time, wave, start):
    from benches.measure import window_mean
    with pytest.raises(ValueError):
        window_mean(time, wave, start)
