import dataclasses
import math
from types import SimpleNamespace

import numpy as np
import pytest

from balancepoint import handmodel
from balancepoint.handmodel import (
    TWO_PHI_F,
    DeviceParams,
    average_factor,
    drain_current,
    fit_current,
    fit_gate_capacitance,
    fit_junction,
    fit_reference,
    junction_capacitance,
    oxide_capacitance,
    predict,
    region,
    saturation_small_signal,
)

FEMTO = 1e-15
MICRO = 1e-6


# textbook example
# Semiconductor Devices and Models, "Example—Small Signal Model" and its
# continuations: NMOS at IDS = 100 uA, VSB = 0.15 V, VDS = 0.6 V.

@pytest.fixture(scope="module")
def example():
    return saturation_small_signal(
        kp=280e-6, w=2.5e-6, l=45e-9, ids=100e-6, vsb=0.15, two_phi_f=0.65,
        gamma=0.45, lam=2.22, tox=1.2e-9, csb0=1.125 * FEMTO, cdb0=1.125 * FEMTO,
        vds=0.6, psi0=0.69, overlap=1.25 * FEMTO, cgb=5 * FEMTO,
    )


def matches_printed(value, printed, unit):
    # The document truncates in places (443.7 uA/V is printed as 443, Cox of
    # 28.78 fF/um^2 as 28.7), so we accept one unit of the last printed digit.
    return abs(value - printed) <= unit * (1 + 1e-9)


def test_example_gm(example):
    assert matches_printed(example["gm"] * 1e3, 1.76, 0.01)


def test_example_gmb(example):
    assert matches_printed(example["gmb"] / MICRO, 443, 1)


def test_example_csb(example):
    assert matches_printed(example["csb"] / FEMTO, 1.0, 0.1)


def test_example_cdb_corrected(example):
    # The document prints Cdb = 1.85 fF, but its own inputs in the junction
    # law give 1.125 / sqrt(1 + 0.75/0.69) = 0.779 fF.
    assert matches_printed(example["cdb"] / FEMTO, 0.78, 0.01)


def test_example_rds_corrected(example):
    # The document prints rds = 22.2 kOhm, which is 1/(lambda IDS) for the
    # lambda = 0.45 1/V of its later substrate-current example. With
    # lambda = 2.22 1/V the value is 4.50 kOhm.
    assert matches_printed(example["rds"] / 1e3, 4.50, 0.01)


def test_example_oxide_capacitance():
    cox_per_square_micron = oxide_capacitance(1.2e-9) * 1e-12 / FEMTO
    assert matches_printed(cox_per_square_micron, 28.7, 0.1)


def test_example_gate_capacitance(example):
    # unrounded Cox gives 2.158 fF against the printed 2.15 fF
    assert matches_printed(example["cgs_intrinsic"] / FEMTO, 2.15, 0.01)
    assert matches_printed(example["cgs"] / FEMTO, 3.4, 0.1)
    assert example["cgd"] == pytest.approx(1.25 * FEMTO)


def test_example_ft(example):
    assert matches_printed(example["ft"] / 1e9, 29, 1)


# junction law

def test_junction_hand_calculation():
    assert junction_capacitance(2 * FEMTO, 1.5, 0.5) == pytest.approx(1 * FEMTO)
    assert junction_capacitance(2 * FEMTO, 3.5, 0.5, m=1 / 3) == pytest.approx(1 * FEMTO)


# average over a swing (F5, translated title)

def test_average_factor_hand_values():
    # m = 1/2, phi 0.7 V, 0 to 2.1 V: 2 phi / 2.1 (sqrt(4) - 1) = 2/3
    assert average_factor(0.0, 2.1, 0.7, 0.5) == pytest.approx(2 / 3, rel=1e-12)
    # m = 1/3, phi 1 V, 0 to 7 V: 3 / 14 (8^(2/3) - 1) = 9/14
    assert average_factor(0.0, 7.0, 1.0, 1 / 3) == pytest.approx(9 / 14, rel=1e-12)


@pytest.mark.parametrize("v_low, v_high, phi", [(0.0, 1.2, 0.655), (0.3, 1.08, 0.478), (-0.2, 1.32, 0.8)])
def test_average_factor_is_the_documents_k(v_low, v_high, phi):
    k_half = 2 * phi / (v_high - v_low) * (math.sqrt(1 + v_high / phi) - math.sqrt(1 + v_low / phi))
    k_third = 3 * phi / (2 * (v_high - v_low)) * ((1 + v_high / phi) ** (2 / 3) - (1 + v_low / phi) ** (2 / 3))
    assert average_factor(v_low, v_high, phi, 0.5) == pytest.approx(k_half, rel=1e-12)
    assert average_factor(v_low, v_high, phi, 1 / 3) == pytest.approx(k_third, rel=1e-12)


def test_average_factor_against_integral():
    voltage = np.linspace(0.0, 1.2, 20001)
    capacitance = junction_capacitance(0.31 * FEMTO, voltage, 0.655, m=0.303)
    average = np.trapezoid(capacitance, voltage) / 1.2
    assert 0.31 * FEMTO * average_factor(0.0, 1.2, 0.655, 0.303) == pytest.approx(average, rel=1e-7)


def test_average_factor_below_one():
    # a reverse-biased junction has less capacitance than at zero bias, and more swing less again
    assert 0 < average_factor(0.0, 1.32, 0.7, 0.3) < average_factor(0.0, 1.08, 0.7, 0.3) < 1


@pytest.mark.parametrize("v_low, v_high", [(1.2, 1.2), (1.2, 0.0), (0.0, -0.1)])
def test_average_factor_empty_swing(v_low, v_high):
    with pytest.raises(ValueError, match="empty"):
        average_factor(v_low, v_high, 0.7, 0.5)


def test_average_factor_grading_limit():
    assert math.isfinite(average_factor(0.0, 1.2, 0.7, 0.999))
    with pytest.raises(ValueError, match="below 1"):
        average_factor(0.0, 1.2, 0.7, 1.0)


def test_average_factor_forward_limit():
    assert math.isfinite(average_factor(-0.7 + 1e-6, 1.2, 0.7, 0.5))
    with pytest.raises(ValueError, match="above -phi"):
        average_factor(-0.7, 1.2, 0.7, 0.5)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_average_factor_rejects_garbled(value):
    with pytest.raises(ValueError):
        average_factor(0.0, value, 0.7, 0.5)
    with pytest.raises(ValueError):
        average_factor(0.0, 1.2, value, 0.5)


def test_junction_forward_limit():
    phi = 0.69
    with pytest.raises(ValueError, match="v_reverse"):
        junction_capacitance(1 * FEMTO, -phi, phi)
    with pytest.raises(ValueError, match="v_reverse"):
        junction_capacitance(1 * FEMTO, -phi - 1e-6, phi)
    assert math.isfinite(junction_capacitance(1 * FEMTO, -phi + 1e-6, phi))


def test_junction_rejects_nan():
    with pytest.raises(ValueError, match="v_reverse"):
        junction_capacitance(1 * FEMTO, float("nan"), 0.69)


# drain current

@pytest.fixture
def nmos():
    return DeviceParams("n", kp=350e-6, vt0=0.45, gamma=0.35, two_phi_f=TWO_PHI_F,
                        lam=0.25, theta=0.4, cox=12e-3, cov=0.3e-9)


WIDTH = 1e-6
LENGTH = 0.13e-6


def threshold(params, vsb):
    return params.vt0 + params.gamma * (math.sqrt(params.two_phi_f + vsb)
                                        - math.sqrt(params.two_phi_f))


@pytest.mark.parametrize("kappa", [1.0, 0.4])
def test_current_continuous_at_saturation_edge(nmos, kappa):
    params = dataclasses.replace(nmos, kappa=kappa)
    vsb = 0.1
    edge = kappa * (0.7 - threshold(params, vsb))
    below = drain_current(params, WIDTH, LENGTH, 0.7, edge - 1e-9, vsb)
    above = drain_current(params, WIDTH, LENGTH, 0.7, edge + 1e-9, vsb)
    assert below == pytest.approx(above, rel=1e-7)
    assert region(params, 0.7, edge - 1e-6, vsb) == "linear"
    assert region(params, 0.7, edge + 1e-6, vsb) == "saturation"


def test_current_hand_values(nmos):
    overdrive = 0.7 - nmos.vt0
    beta = nmos.kp * WIDTH / LENGTH
    degradation = 1 + nmos.theta * overdrive
    saturated = beta / 2 * overdrive**2 * (1 + nmos.lam * 0.9) / degradation
    linear = beta * (overdrive - 0.05 / 2) * 0.05 * (1 + nmos.lam * 0.05) / degradation
    assert drain_current(nmos, WIDTH, LENGTH, 0.7, 0.9, 0.0) == pytest.approx(saturated)
    assert drain_current(nmos, WIDTH, LENGTH, 0.7, 0.05, 0.0) == pytest.approx(linear)


def test_current_zero_in_cutoff(nmos):
    vt = threshold(nmos, 0.2)
    assert drain_current(nmos, WIDTH, LENGTH, vt - 1e-3, 0.6, 0.2) == 0.0
    assert drain_current(nmos, WIDTH, LENGTH, vt, 0.6, 0.2) == 0.0
    assert drain_current(nmos, WIDTH, LENGTH, vt + 1e-3, 0.6, 0.2) > 0.0
    assert region(nmos, vt - 1e-6, 0.6, 0.2) == "cutoff"
    assert region(nmos, vt + 1e-6, 0.6, 0.2) == "saturation"


def test_current_accepts_arrays(nmos):
    vgs = np.array([0.3, 0.6, 0.9])
    ids = drain_current(nmos, WIDTH, LENGTH, vgs, 0.6, 0.0)
    assert ids.shape == (3,)
    assert ids[0] == 0.0 and 0.0 < ids[1] < ids[2]


def test_current_rejects_bad_bias(nmos):
    with pytest.raises(ValueError, match="vds"):
        drain_current(nmos, WIDTH, LENGTH, 0.6, -0.01, 0.0)
    with pytest.raises(ValueError, match="vsb"):
        drain_current(nmos, WIDTH, LENGTH, 0.6, 0.6, -TWO_PHI_F)
    with pytest.raises(ValueError, match="vgs"):
        drain_current(nmos, WIDTH, LENGTH, float("nan"), 0.6, 0.0)


# velocity saturation

@pytest.fixture
def short_channel(nmos):
    return DeviceParams("n", kp=nmos.kp, vt0=nmos.vt0, gamma=nmos.gamma, two_phi_f=TWO_PHI_F,
                        lam=nmos.lam, theta=nmos.theta, kappa=0.4, cox=nmos.cox, cov=nmos.cov)


def test_velocity_saturation_hand_value(short_channel):
    overdrive = 0.7 - short_channel.vt0
    beta = short_channel.kp * WIDTH / LENGTH
    degradation = 1 + short_channel.theta * overdrive
    x = 0.05 / (0.4 * overdrive)
    expected = beta / 2 * overdrive**2 * (2 - x) * x * (1 + short_channel.lam * 0.05) / degradation
    assert drain_current(short_channel, WIDTH, LENGTH, 0.7, 0.05, 0.0) == pytest.approx(expected)


def test_kappa_limit():
    DeviceParams("n", kp=1e-4, vt0=0.4, gamma=0.3, two_phi_f=0.9, lam=0.1, theta=0.1, kappa=1.0)
    with pytest.raises(ValueError, match="kappa"):
        DeviceParams("n", kp=1e-4, vt0=0.4, gamma=0.3, two_phi_f=0.9, lam=0.1, theta=0.1, kappa=1.001)
    with pytest.raises(ValueError, match="kappa"):
        DeviceParams("n", kp=1e-4, vt0=0.4, gamma=0.3, two_phi_f=0.9, lam=0.1, theta=0.1, kappa=0.0)


def test_fit_current_recovers_kappa(short_channel):
    vgs, vds, vsb = sweeps()
    ids = drain_current(short_channel, WIDTH, LENGTH, vgs, vds, vsb)
    fitted = fit_current("n", WIDTH, LENGTH, vgs, vds, vsb, ids)
    for name in ("kp", "vt0", "gamma", "lam", "theta", "kappa"):
        assert getattr(fitted, name) == pytest.approx(getattr(short_channel, name), rel=0.01), name


def test_device_params_rejects_bad_kind():
    with pytest.raises(ValueError, match="kind"):
        DeviceParams("x", kp=1e-4, vt0=0.4, gamma=0.3, two_phi_f=0.9, lam=0.1, theta=0.1)


# current fit

def sweeps(bias=0.6):
    gate = np.linspace(bias - 0.1, bias + 0.2, 13)
    drain = np.linspace(0.02, 1.2, 15)
    body = np.linspace(0.0, 0.3, 7)
    vgs = np.concatenate([gate, np.full(drain.size, bias), np.full(body.size, bias)])
    vds = np.concatenate([np.full(gate.size, bias), drain, np.full(body.size, bias)])
    vsb = np.concatenate([np.zeros(gate.size), np.zeros(drain.size), body])
    return vgs, vds, vsb


def test_fit_current_recovers_parameters(nmos):
    vgs, vds, vsb = sweeps()
    ids = drain_current(nmos, WIDTH, LENGTH, vgs, vds, vsb)
    fitted = fit_current("n", WIDTH, LENGTH, vgs, vds, vsb, ids)
    for name in ("kp", "vt0", "gamma", "lam", "theta"):
        assert getattr(fitted, name) == pytest.approx(getattr(nmos, name), rel=0.01), name
    assert fitted.two_phi_f == TWO_PHI_F
    assert fitted.residual < 1e-6
    assert fitted.cox is None and fitted.cov is None


def test_fit_current_point_count(nmos):
    vgs, vds, vsb = sweeps()
    pick = [0, 12, 13, 16, 20, 34]
    ids = drain_current(nmos, WIDTH, LENGTH, vgs, vds, vsb)
    fitted = fit_current("n", WIDTH, LENGTH, vgs[pick], vds[pick], vsb[pick], ids[pick])
    assert math.isfinite(fitted.residual)
    with pytest.raises(ValueError, match="at least 6 points"):
        fit_current("n", WIDTH, LENGTH, vgs[pick[:5]], vds[pick[:5]], vsb[pick[:5]],
                    ids[pick[:5]])


def test_fit_current_rejects_bad_data(nmos):
    vgs, vds, vsb = sweeps()
    ids = drain_current(nmos, WIDTH, LENGTH, vgs, vds, vsb)
    broken = ids.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError, match="ids contains NaN"):
        fit_current("n", WIDTH, LENGTH, vgs, vds, vsb, broken)
    with pytest.raises(ValueError, match="ids must be positive"):
        fit_current("n", WIDTH, LENGTH, vgs, vds, vsb, -ids)
    with pytest.raises(ValueError, match="differ in length"):
        fit_current("n", WIDTH, LENGTH, vgs[:-1], vds, vsb, ids)
    with pytest.raises(ValueError, match="kind"):
        fit_current("x", WIDTH, LENGTH, vgs, vds, vsb, ids)


def test_fit_current_failed_fit_raises(nmos, monkeypatch):
    vgs, vds, vsb = sweeps()
    ids = drain_current(nmos, WIDTH, LENGTH, vgs, vds, vsb)
    monkeypatch.setattr(
        handmodel.lmfit, "minimize",
        lambda *args, **kwargs: SimpleNamespace(success=False, message="no convergence"),
    )
    with pytest.raises(ValueError, match="current fit failed: no convergence"):
        fit_current("n", WIDTH, LENGTH, vgs, vds, vsb, ids)


# gate capacitance fit

def test_fit_gate_capacitance_hand_calculation():
    # W L Cox = 1.56 fF and 2 W Cov = 0.6 fF
    cox, cov = fit_gate_capacitance(WIDTH, LENGTH, 1.64 * FEMTO, 2.16 * FEMTO)
    assert cox == pytest.approx(12e-3)
    assert cov == pytest.approx(0.3e-9)


def test_fit_gate_capacitance_rejects_negative():
    with pytest.raises(ValueError, match="Cox"):
        fit_gate_capacitance(WIDTH, LENGTH, 2.16 * FEMTO, 1.64 * FEMTO)
    with pytest.raises(ValueError, match="Cov"):
        fit_gate_capacitance(WIDTH, LENGTH, 1.0 * FEMTO, 1.5 * FEMTO * (1 + 1e-6))
    cox, cov = fit_gate_capacitance(WIDTH, LENGTH, 1.0 * FEMTO, 1.5 * FEMTO)
    assert cov == pytest.approx(0.0, abs=1e-15)


def test_fit_reference_combines(nmos):
    vgs, vds, vsb = sweeps()
    ids = drain_current(nmos, WIDTH, LENGTH, vgs, vds, vsb)
    fitted = fit_reference("n", WIDTH, LENGTH, vgs, vds, vsb, ids, 1.64 * FEMTO, 2.16 * FEMTO)
    assert fitted.kp == pytest.approx(nmos.kp, rel=0.01)
    assert fitted.cox == pytest.approx(12e-3)
    assert fitted.cov == pytest.approx(0.3e-9)


# junction fit

def test_fit_junction_recovers_parameters():
    voltage = np.linspace(-0.3, 3.0, 15)
    capacitance = junction_capacitance(1.2 * FEMTO, voltage, 0.75, m=0.4)
    cj0, phi, m, rms = fit_junction(voltage, capacitance)
    assert cj0 == pytest.approx(1.2 * FEMTO, rel=1e-3)
    assert phi == pytest.approx(0.75, rel=1e-3)
    assert m == pytest.approx(0.4, rel=1e-3)
    assert rms < 1e-6


def test_fit_junction_rejects_bad_data():
    voltage = np.array([0.0, 1.0, 2.0])
    capacitance = junction_capacitance(1.0 * FEMTO, voltage, 0.7)
    with pytest.raises(ValueError, match="at least 3 points"):
        fit_junction(voltage[:2], capacitance[:2])
    with pytest.raises(ValueError, match="cj contains NaN"):
        fit_junction(voltage, [capacitance[0], np.nan, capacitance[2]])
    with pytest.raises(ValueError, match="v_reverse contains NaN"):
        fit_junction([0.0, np.nan, 2.0], capacitance)


# prediction

def test_predict_gm_square_law():
    params = DeviceParams("n", kp=300e-6, vt0=0.45, gamma=0.4, two_phi_f=TWO_PHI_F,
                          lam=0.0, theta=0.0, cox=12e-3, cov=0.3e-9)
    vsb = 0.2
    vt = threshold(params, vsb)
    result = predict(params, WIDTH, LENGTH, 0.75, 0.8, vsb)
    assert result["region"] == "saturation"
    assert result["gm"] == pytest.approx(params.kp * WIDTH / LENGTH * (0.75 - vt), rel=1e-6)
    assert result["ids"] == pytest.approx(params.kp * WIDTH / LENGTH / 2 * (0.75 - vt) ** 2)


def test_predict_gds(nmos):
    overdrive = 0.7 - nmos.vt0
    beta = nmos.kp * WIDTH / LENGTH / (1 + nmos.theta * overdrive)
    saturated = predict(nmos, WIDTH, LENGTH, 0.7, 0.9, 0.0)
    assert saturated["gds"] == pytest.approx(beta / 2 * overdrive**2 * nmos.lam, rel=1e-6)
    at_zero = predict(nmos, WIDTH, LENGTH, 0.7, 0.0, 0.0)
    assert at_zero["region"] == "linear"
    assert at_zero["gds"] == pytest.approx(beta * overdrive, rel=0.01)


def test_predict_cgg_by_region(nmos):
    channel = WIDTH * LENGTH * nmos.cox
    overlap = 2 * WIDTH * nmos.cov
    saturated = predict(nmos, WIDTH, LENGTH, 0.7, 0.9, 0.0)
    linear = predict(nmos, WIDTH, LENGTH, 0.7, 0.05, 0.0)
    off = predict(nmos, WIDTH, LENGTH, 0.2, 0.9, 0.0)
    assert (saturated["region"], linear["region"], off["region"]) == (
        "saturation", "linear", "cutoff")
    assert saturated["cgg"] == pytest.approx(2 / 3 * channel + overlap)
    assert linear["cgg"] == pytest.approx(channel + overlap)
    assert off["cgg"] == pytest.approx(overlap)
    assert off["ids"] == 0.0 and off["gm"] == 0.0


def test_predict_needs_gate_capacitance(nmos):
    bare = DeviceParams("n", kp=nmos.kp, vt0=nmos.vt0, gamma=nmos.gamma,
                        two_phi_f=nmos.two_phi_f, lam=nmos.lam, theta=nmos.theta)
    with pytest.raises(ValueError, match="gate capacitance"):
        predict(bare, WIDTH, LENGTH, 0.7, 0.9, 0.0)
