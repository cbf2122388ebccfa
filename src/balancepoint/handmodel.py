"""Square-law MOSFET hand model, fitted on one reference device of each type."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

import lmfit
import numpy as np

EPSILON_0 = 8.854e-12
K_OXIDE = 3.9

# We hold 2 phi_f at 0.9 V, the value for a channel doped to about 3e17 cm^-3
# at 300 K. The body sweeps cover a few hundred millivolts of VSB, where the
# square-root law is almost straight, so the data cannot separate 2 phi_f from
# gamma and the whole body effect is carried by gamma.
TWO_PHI_F = 0.9

FIT_PARAMETERS = ("kp", "vt0", "gamma", "lam", "theta", "kappa")

# kp in A/V^2, vt0 in V, gamma in V^0.5, lam and theta in 1/V, kappa dimensionless
FIT_BOUNDS = {
    "kp": (1e-7, 1e-2),
    "vt0": (0.0, 1.5),
    "gamma": (0.0, 2.0),
    "lam": (0.0, 5.0),
    "theta": (0.0, 5.0),
    "kappa": (0.1, 1.0),
}

DERIVATIVE_STEP = 1e-3


# input checks

def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return value


def _non_negative(name, value):
    value = float(value)
    if not math.isfinite(value) or value < 0.0:
        raise ValueError(f"{name} must be a non-negative finite number, got {value!r}")
    return value


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _finite_array(name, value):
    array = np.asarray(value, dtype=float)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _same_length(**arrays):
    flat = {name: array.ravel() for name, array in arrays.items()}
    lengths = {name: array.size for name, array in flat.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"arrays differ in length: {lengths}")
    return flat


def _check_bias(two_phi_f, vds, vsb):
    if np.any(vds < 0.0):
        raise ValueError(
            f"vds must be a magnitude (>= 0), got {np.min(vds):g} V; "
            "swap source and drain for a reversed device"
        )
    if np.any(vsb <= -two_phi_f):
        raise ValueError(
            f"vsb must stay above -2phi_f = {-two_phi_f:g} V, got {np.min(vsb):g} V"
        )


# junction and oxide

def junction_capacitance(cj0, v_reverse, phi, m=0.5):
    # Semiconductor Devices and Models, "Junction Capacitance"
    cj0 = _positive("cj0", cj0)
    phi = _positive("phi", phi)
    m = _positive("m", m)
    voltage = _finite_array("v_reverse", v_reverse)
    if np.any(voltage <= -phi):
        raise ValueError(
            f"v_reverse must stay above -phi = {-phi:g} V, got {np.min(voltage):g} V"
        )

    capacitance = cj0 / (1.0 + voltage / phi) ** m
    return float(capacitance) if capacitance.ndim == 0 else capacitance


def average_factor(v_low, v_high, phi, m):
    # F5: Models for estimating R, C and L in CMOS processes (translated title), the slide on
    # depletion capacitance over a signal swing: K_1/2 and K_1/3 are this factor at m = 1/2
    # and m = 1/3, so that the average capacitance from V_low to V_high is K Cj0.
    v_low = _finite("v_low", v_low)
    v_high = _finite("v_high", v_high)
    phi = _positive("phi", phi)
    m = _positive("m", m)
    if m >= 1.0:
        raise ValueError(f"m must be below 1 for a finite average, got {m:g}")
    if not v_high > v_low:
        raise ValueError(f"the swing from {v_low:g} V to {v_high:g} V is empty")
    if v_low <= -phi:
        raise ValueError(f"v_low must stay above -phi = {-phi:g} V, got {v_low:g} V")

    exponent = 1.0 - m
    return phi / (exponent * (v_high - v_low)) * (
        (1.0 + v_high / phi) ** exponent - (1.0 + v_low / phi) ** exponent)


def oxide_capacitance(tox):
    return K_OXIDE * EPSILON_0 / _positive("tox", tox)


# textbook small-signal model

def saturation_small_signal(kp, w, l, ids, vsb, two_phi_f, gamma, lam, tox,
                            csb0, cdb0, vds, psi0, overlap, cgb, m=0.5):
    # Semiconductor Devices and Models, "Small Signal Model of MOSFETs in
    # Saturation (Cont.)" and "Example—Small Signal Model"
    kp = _positive("kp", kp)
    w = _positive("w", w)
    l = _positive("l", l)
    ids = _positive("ids", ids)
    vsb = _finite("vsb", vsb)
    two_phi_f = _positive("two_phi_f", two_phi_f)
    gamma = _non_negative("gamma", gamma)
    lam = _non_negative("lam", lam)
    vds = _non_negative("vds", vds)
    overlap = _non_negative("overlap", overlap)
    cgb = _non_negative("cgb", cgb)
    if two_phi_f + vsb <= 0.0:
        raise ValueError(f"vsb must stay above -2phi_f = {-two_phi_f:g} V, got {vsb:g} V")

    beta_ids = kp * w / l * ids
    gm = math.sqrt(2.0 * beta_ids)
    gmb = gamma * math.sqrt(beta_ids / (2.0 * (two_phi_f + vsb)))
    rds = math.inf if lam == 0.0 else 1.0 / (lam * ids)

    csb = junction_capacitance(csb0, vsb, psi0, m)
    cdb = junction_capacitance(cdb0, vds + vsb, psi0, m)

    cgs_intrinsic = 2.0 / 3.0 * w * l * oxide_capacitance(tox)
    cgs = cgs_intrinsic + overlap
    cgd = overlap
    ft = gm / (2.0 * math.pi * (cgs + cgd + cgb))

    return {
        "gm": gm,
        "gmb": gmb,
        "rds": rds,
        "csb": csb,
        "cdb": cdb,
        "cgs_intrinsic": cgs_intrinsic,
        "cgs": cgs,
        "cgd": cgd,
        "ft": ft,
    }


# fitted device

@dataclass
class DeviceParams:
    kind: str
    kp: float
    vt0: float
    gamma: float
    two_phi_f: float
    lam: float
    theta: float
    kappa: float = 1.0
    cox: float | None = None
    cov: float | None = None
    residual: float | None = None

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise ValueError(f"kind must be 'n' or 'p', got {self.kind!r}")
        self.kp = _positive("kp", self.kp)
        self.vt0 = _finite("vt0", self.vt0)
        self.gamma = _non_negative("gamma", self.gamma)
        self.two_phi_f = _positive("two_phi_f", self.two_phi_f)
        self.lam = _non_negative("lam", self.lam)
        self.theta = _non_negative("theta", self.theta)
        self.kappa = _positive("kappa", self.kappa)
        if self.kappa > 1.0:
            raise ValueError(f"kappa must not exceed 1 (VDSAT at most VGS - Vt), got {self.kappa}")
        if self.cox is not None:
            self.cox = _positive("cox", self.cox)
        if self.cov is not None:
            self.cov = _non_negative("cov", self.cov)
        if self.residual is not None:
            self.residual = _non_negative("residual", self.residual)


def _threshold(vt0, gamma, two_phi_f, vsb):
    # Semiconductor Devices and Models, "Large Signal Behavior of MOSFETs"
    return vt0 + gamma * (np.sqrt(two_phi_f + vsb) - np.sqrt(two_phi_f))


def _square_law(kp, vt0, gamma, two_phi_f, lam, theta, w, l, vgs, vds, vsb, kappa=1.0):
    # Velocity saturation moves VDSAT below the overdrive (CMOS VLSI Design, Lecture 02
    # (MOS transistor theory), "Velocity Saturation Effects"), so VDSAT = kappa (VGS - Vt).
    # Below it the current follows Idsat (2 - x) x with x = VDS / VDSAT, which is the
    # lecture's linear-region law when kappa = 1 and meets saturation with equal slope.
    overdrive = np.maximum(vgs - _threshold(vt0, gamma, two_phi_f, vsb), 0.0)
    vdsat = kappa * overdrive
    x = np.where(vdsat > 0.0, np.minimum(vds / np.where(vdsat > 0.0, vdsat, 1.0), 1.0), 0.0)
    channel = overdrive ** 2 / 2.0 * (2.0 - x) * x

    # mobility degradation with m = 1 (Semiconductor Devices and Models,
    # "Mobility Degradation")
    mobility = 1.0 / (1.0 + theta * overdrive)

    return kp * w / l * channel * (1.0 + lam * vds) * mobility


def drain_current(params, w, l, vgs, vds, vsb):
    w = _positive("w", w)
    l = _positive("l", l)
    vgs = _finite_array("vgs", vgs)
    vds = _finite_array("vds", vds)
    vsb = _finite_array("vsb", vsb)
    _check_bias(params.two_phi_f, vds, vsb)

    ids = _square_law(params.kp, params.vt0, params.gamma, params.two_phi_f,
                      params.lam, params.theta, w, l, vgs, vds, vsb, params.kappa)
    return float(ids) if ids.ndim == 0 else ids


def region(params, vgs, vds, vsb):
    vgs = _finite("vgs", vgs)
    vds = _finite("vds", vds)
    vsb = _finite("vsb", vsb)
    _check_bias(params.two_phi_f, vds, vsb)

    overdrive = vgs - float(_threshold(params.vt0, params.gamma, params.two_phi_f, vsb))
    if overdrive <= 0.0:
        return "cutoff"
    if vds < params.kappa * overdrive:
        return "linear"
    return "saturation"


def predict(params, w, l, vgs, vds, vsb):
    if params.cox is None or params.cov is None:
        raise ValueError(
            "params carry no gate capacitance (cox or cov is None); "
            "use fit_reference or set cox and cov"
        )
    w = _positive("w", w)
    l = _positive("l", l)
    vgs = _finite("vgs", vgs)
    vds = _finite("vds", vds)
    vsb = _finite("vsb", vsb)
    name = region(params, vgs, vds, vsb)

    def current(gate, drain):
        return drain_current(params, w, l, gate, drain, vsb)

    step = DERIVATIVE_STEP
    gm = (current(vgs + step, vds) - current(vgs - step, vds)) / (2.0 * step)

    # one-sided at the bottom so VDS never goes negative
    drain_low = max(vds - step, 0.0)
    gds = (current(vgs, vds + step) - current(vgs, drain_low)) / (vds + step - drain_low)

    # gate capacitance: 2/3 W L Cox in saturation from Semiconductor Devices
    # and Models, "Small Signal Model of MOSFETs in Saturation (Cont.)", full
    # W L Cox in the linear region from CMOS VLSI Design, Lecture 02 (MOS
    # transistor theory), "Gate Capacitance"
    overlap = 2.0 * w * params.cov
    channel_area = w * l * params.cox
    if name == "saturation":
        cgg = 2.0 / 3.0 * channel_area + overlap
    elif name == "linear":
        cgg = channel_area + overlap
    else:
        cgg = overlap

    return {
        "gm": gm,
        "gds": gds,
        "ids": current(vgs, vds),
        "region": name,
        "cgg": cgg,
    }


# fitting

def _least_squares(residual, params, what):
    try:
        result = lmfit.minimize(residual, params, method="least_squares",
                                x_scale="jac", ftol=1e-12, xtol=1e-12, gtol=1e-12)
    except ValueError as error:
        raise ValueError(f"{what} fit failed: {error}") from error
    if not result.success:
        raise ValueError(f"{what} fit failed: {result.message}")

    values = result.params.valuesdict()
    if not all(math.isfinite(value) for value in values.values()):
        raise ValueError(f"{what} fit failed: non-finite parameters {values}")
    rms = float(np.sqrt(np.mean(residual(result.params) ** 2)))
    if not math.isfinite(rms):
        raise ValueError(f"{what} fit failed: non-finite residual")
    return values, rms


def fit_current(kind, w, l, vgs, vds, vsb, ids):
    if kind not in ("n", "p"):
        raise ValueError(f"kind must be 'n' or 'p', got {kind!r}")
    w = _positive("w", w)
    l = _positive("l", l)
    data = _same_length(
        vgs=_finite_array("vgs", vgs),
        vds=_finite_array("vds", vds),
        vsb=_finite_array("vsb", vsb),
        ids=_finite_array("ids", ids),
    )
    vgs, vds, vsb, ids = data["vgs"], data["vds"], data["vsb"], data["ids"]

    if ids.size < len(FIT_PARAMETERS):
        raise ValueError(
            f"current fit needs at least {len(FIT_PARAMETERS)} points, got {ids.size}"
        )
    if np.any(ids <= 0.0):
        raise ValueError(
            f"ids must be positive magnitudes for relative residuals, got {np.min(ids):g} A"
        )
    _check_bias(TWO_PHI_F, vds, vsb)

    # Start vt0 below every gate voltage so that all points conduct and the
    # first Jacobian sees each of them.
    vt0_start = float(np.clip(np.min(vgs) - 0.1, 0.05, 0.4))
    overdrive = vgs - vt0_start
    kp_start = float(np.median(2.0 * ids * l / (w * np.maximum(overdrive, 0.05) ** 2)))
    start = {
        "kp": float(np.clip(kp_start, *FIT_BOUNDS["kp"])),
        "vt0": vt0_start,
        "gamma": 0.3,
        "lam": 0.1,
        "theta": 0.1,
        "kappa": 0.8,
    }

    params = lmfit.Parameters()
    for name in FIT_PARAMETERS:
        low, high = FIT_BOUNDS[name]
        params.add(name, value=start[name], min=low, max=high)

    def residual(trial):
        values = trial.valuesdict()
        model = _square_law(values["kp"], values["vt0"], values["gamma"], TWO_PHI_F,
                            values["lam"], values["theta"], w, l, vgs, vds, vsb, values["kappa"])
        return (model - ids) / ids

    values, rms = _least_squares(residual, params, "current")
    return DeviceParams(
        kind=kind,
        kp=values["kp"],
        vt0=values["vt0"],
        gamma=values["gamma"],
        two_phi_f=TWO_PHI_F,
        lam=values["lam"],
        theta=values["theta"],
        kappa=values["kappa"],
        residual=rms,
    )


def fit_gate_capacitance(w, l, cgg_saturation, cgg_linear):
    w = _positive("w", w)
    l = _positive("l", l)
    cgg_saturation = _finite("cgg_saturation", cgg_saturation)
    cgg_linear = _finite("cgg_linear", cgg_linear)

    # Cgg_lin - Cgg_sat = W L Cox / 3, and Cgg_sat = 2/3 W L Cox + 2 W Cov
    cox = 3.0 * (cgg_linear - cgg_saturation) / (w * l)
    cov = (3.0 * cgg_saturation - 2.0 * cgg_linear) / (2.0 * w)
    if cox <= 0.0:
        raise ValueError(
            f"non-physical Cox = {cox:g} F/m^2: cgg_linear ({cgg_linear:g} F) "
            f"must exceed cgg_saturation ({cgg_saturation:g} F)"
        )
    if cov < 0.0:
        raise ValueError(
            f"non-physical overlap Cov = {cov:g} F/m: cgg_linear ({cgg_linear:g} F) "
            f"exceeds 1.5 x cgg_saturation ({cgg_saturation:g} F)"
        )
    return cox, cov


def fit_junction(v_reverse, cj):
    data = _same_length(
        v_reverse=_finite_array("v_reverse", v_reverse),
        cj=_finite_array("cj", cj),
    )
    voltage, capacitance = data["v_reverse"], data["cj"]

    if capacitance.size < 3:
        raise ValueError(f"junction fit needs at least 3 points, got {capacitance.size}")
    if np.any(capacitance <= 0.0):
        raise ValueError(f"cj must be positive, got {np.min(capacitance):g} F")

    # phi must stay above the deepest forward bias or the law is undefined
    phi_low = max(0.05, 0.01 - float(np.min(voltage)))
    phi_high = 3.0
    if phi_low >= phi_high:
        raise ValueError(
            f"v_reverse reaches {np.min(voltage):g} V, deeper in forward bias than "
            f"any junction potential up to {phi_high:g} V"
        )

    params = lmfit.Parameters()
    params.add("cj0", value=float(capacitance[np.argmin(np.abs(voltage))]), min=0.0)
    params.add("phi", value=max(0.7, 1.5 * phi_low), min=phi_low, max=phi_high)
    params.add("m", value=0.5, min=0.05, max=1.0)

    def residual(trial):
        values = trial.valuesdict()
        model = values["cj0"] / (1.0 + voltage / values["phi"]) ** values["m"]
        return (model - capacitance) / capacitance

    values, rms = _least_squares(residual, params, "junction")
    return values["cj0"], values["phi"], values["m"], rms


def fit_reference(kind, w, l, vgs, vds, vsb, ids, cgg_saturation, cgg_linear):
    params = fit_current(kind, w, l, vgs, vds, vsb, ids)
    cox, cov = fit_gate_capacitance(w, l, cgg_saturation, cgg_linear)
    return replace(params, cox=cox, cov=cov)
