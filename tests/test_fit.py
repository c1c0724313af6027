import numpy as np
import pytest

from model import fit

KNOWN = {"l_tank": 2e-9, "c_fixed": 1.7e-12, "c_step": 0.09e-12, "c_span": 0.3e-12,
         "v_mid": 0.8, "v_width": 0.35, "c_slope": 0.0}
FIT_CODES = np.repeat([0, 7], 5)
FIT_VTUNE = np.tile(np.linspace(0, 1.8, 5), 2)


def test_lc_frequency():
    # 2 nH with 2 pF resonates at 2.5165 GHz
    params = dict(KNOWN, c_fixed=2e-12, c_step=0.0, c_span=0.0)
    assert fit.frequency(params, 3, 0.9) == pytest.approx(2.5165e9, rel=1e-4)


def test_tanh_falls_with_vtune():
    shape = fit.varactor_shape([0.8 - 0.35, 0.8, 0.8 + 0.35], 0.8, 0.35)
    assert shape == pytest.approx([0.8808, 0.5, 0.1192], abs=1e-4)


def test_fit_recovers_known_curve():
    found = fit.fit_tuning(FIT_CODES, FIT_VTUNE, fit.frequency(KNOWN, FIT_CODES, FIT_VTUNE), 2e-9)
    for name in ("c_fixed", "c_step", "c_span", "v_mid", "v_width"):
        assert found[name] == pytest.approx(KNOWN[name], rel=2e-3), name
    codes = np.repeat([2, 5], 4)
    vtune = np.tile([0.225, 0.675, 1.125, 1.575], 2)
    errors = fit.relative_errors(fit.frequency(found, codes, vtune), fit.frequency(KNOWN, codes, vtune))
    assert np.abs(errors).max() < 1e-4


def test_fit_sees_doubled_step():
    # a band step twice as large must show at the held-out codes
    found = fit.fit_tuning(FIT_CODES, FIT_VTUNE, fit.frequency(KNOWN, FIT_CODES, FIT_VTUNE), 2e-9)
    doubled = dict(KNOWN, c_step=2 * KNOWN["c_step"])
    errors = fit.relative_errors(fit.frequency(found, [5], [0.9]), fit.frequency(doubled, [5], [0.9]))
    assert abs(errors[0]) > 0.05


def test_fit_rejects_a_single_code():
    codes = np.zeros(10)
    vtune = np.linspace(0, 1.8, 10)
    with pytest.raises(fit.FitError):
        fit.fit_tuning(codes, vtune, fit.frequency(KNOWN, codes, vtune), 2e-9)


def test_fit_rejects_garbled_points():
    frequencies = fit.frequency(KNOWN, FIT_CODES, FIT_VTUNE)
    with pytest.raises(fit.FitError):
        fit.fit_tuning(FIT_CODES, FIT_VTUNE[:-1], frequencies, 2e-9)
    broken = frequencies.copy()
    broken[3] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_tuning(FIT_CODES, FIT_VTUNE, broken, 2e-9)
    with pytest.raises(fit.FitError):
        fit.fit_tuning(FIT_CODES, FIT_VTUNE, -frequencies, 2e-9)


def test_amplitude_plane():
    amplitudes = 1.1 - 0.02 * FIT_CODES + 0.05 * FIT_VTUNE
    found = fit.fit_amplitude(FIT_CODES, FIT_VTUNE, amplitudes)
    assert found == pytest.approx({"amp0": 1.1, "amp_code": -0.02, "amp_vtune": 0.05}, abs=1e-9)
    with pytest.raises(fit.FitError):
        fit.fit_amplitude(FIT_CODES, FIT_VTUNE, np.zeros(10))


def test_largest_error_either_order():
    # the largest error is found whichever point holds it
    measured = np.array([2.4e9, 2.5e9])
    for predicted in ([2.4e9 * 1.02, 2.5e9 * 0.99], [2.4e9 * 0.99, 2.5e9 * 1.02]):
        assert np.abs(fit.relative_errors(predicted, measured)).max() == pytest.approx(0.02)
