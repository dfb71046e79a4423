"""Parameters of Aucab's behavioural model (model/aucab_pa.va) from transistor runs at one corner.

The model sees the amplifier with both networks from 50 ohm. With x(t) the voltage across its
matched input and y(t) the output into a matched load:

    u    = G x (1 + E x^2)                        small-signal gain G, the adaptive bias's expansion E
    y    = u / (1 + (u / Vsat)^(2p))^(1/(2p))     Rapp saturation, smoothness p
    i_dd = Iq (1 + (kB |y| / Iq)^n)^(1/n)         supply: the idle current or the class-B current
    Iq   = I0 + Ilsb code                         idle supply current against the trim code

G, E, Vsat and kB follow the idle current as (Iq(code) / Iq(cref))^a, and so do p - 1/2 and n - 1
(which keeps p and n in their ranges), each exponent a taken from fits at two codes. The transfer
is memoryless, so a CW drive of amplitude A gives the fundamental
Y1(A) = (2/T) integral of y(A sin wt) sin wt dt, which the fit computes on a grid of phases;
ngspice's transient of the compiled model makes the same number.

Every function raises ValueError on input it can't use: too few, unequal, unordered or
non-finite points, or a fit that does not converge.
"""

import dataclasses
import math

import numpy as np

R0_OHM = 50.0
PHASES = 2 * math.pi * (np.arange(256) + 0.5) / 256
SINE = np.sin(PHASES)


def input_amplitude_v(pin_dbm):
    """Amplitude across the matched input of a 50 ohm source of available power Pin: half its EMF."""
    return np.sqrt(8 * R0_OHM * 1e-3 * 10 ** (np.asarray(pin_dbm, dtype=float) / 10)) / 2


def output_dbm(amplitude_v):
    return 10 * np.log10(np.asarray(amplitude_v, dtype=float) ** 2 / (2 * R0_OHM) / 1e-3)


@dataclasses.dataclass(frozen=True)
class Transfer:
    gain: float
    expansion: float
    vsat: float
    smooth: float

    def instant(self, x):
        u = self.gain * x * (1 + self.expansion * x * x)
        # (1 + r^p)^(1/2p) through logaddexp, so that a large p can't overflow
        ratio = np.maximum(u * u / self.vsat ** 2, 1e-300)
        return u * np.exp(-np.logaddexp(0.0, self.smooth * np.log(ratio)) / (2 * self.smooth))

    def wave(self, amplitude_v):
        return self.instant(np.asarray(amplitude_v, dtype=float)[:, None] * SINE[None, :])

    def fundamental(self, amplitude_v):
        return 2 * np.mean(self.wave(amplitude_v) * SINE[None, :], axis=1)

    def pout_dbm(self, pin_dbm):
        return output_dbm(self.fundamental(input_amplitude_v(pin_dbm)))


@dataclasses.dataclass(frozen=True)
class Supply:
    idle: float
    classb: float
    knee: float

    def mean_a(self, transfer, amplitude_v):
        y = np.abs(transfer.wave(amplitude_v))
        return np.mean(self.idle * (1 + (self.classb * y / self.idle) ** self.knee) ** (1 / self.knee), axis=1)


def checked(pin_dbm, *columns, least=5):
    pin = np.asarray(pin_dbm, dtype=float)
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if pin.ndim != 1 or pin.size < least:
        raise ValueError(f"a fit needs at least {least} drive steps, got {pin.size}")
    if any(array.shape != pin.shape for array in arrays):
        raise ValueError("drive steps and values do not pair up")
    if not all(np.all(np.isfinite(array)) for array in (pin, *arrays)):
        raise ValueError("a drive step or value is not finite")
    if np.any(np.diff(pin) <= 0):
        raise ValueError("the drive steps do not rise")
    return pin, arrays


# A join sharper than this is a step already. The fit of a part with no gain (a circuit fault) ran
# to a knee of 1223, and the model's (classb y / idle)^knee then overflowed in the simulator.
KNEE_MAX = 20.0


def bounded_exp(value):
    return math.exp(min(max(float(value), -40.0), 40.0))


def least_squares(residuals, start, iterations=300):
    """Levenberg-Marquardt on a residual vector, with a forward-difference Jacobian."""
    x = np.array(start, dtype=float)
    r = residuals(x)
    cost, damping = r @ r, 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for column in range(x.size):
            step = 1e-6 * max(abs(x[column]), 1e-3)
            shifted = x.copy()
            shifted[column] += step
            jacobian[:, column] = (residuals(shifted) - r) / step
        normal, gradient = jacobian.T @ jacobian, jacobian.T @ r
        while True:
            trial = x + np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial_r = residuals(trial)
            trial_cost = trial_r @ trial_r
            if np.all(np.isfinite(trial_r)) and trial_cost < cost:
                improved = cost - trial_cost
                x, r, cost, damping = trial, trial_r, trial_cost, max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e12:
                return x, r
        if improved < 1e-14 * max(cost, 1e-30):
            break
    return x, r


def fit_transfer(pin_dbm, pout_dbm):
    """Transfer from a CW sweep (available input dBm, output dBm). Returns it and its residuals in dB."""
    pin, (pout,) = checked(pin_dbm, pout_dbm)
    amplitude, wanted = input_amplitude_v(pin), 10 ** (np.asarray(pout) / 20)

    def unpack(q):
        return Transfer(bounded_exp(q[0]), float(q[1]) ** 2, bounded_exp(q[2]), 0.5 + bounded_exp(q[3]))

    def residuals(q):
        y1 = unpack(q).fundamental(amplitude)
        if np.any(y1 <= 0):
            return np.full(pin.size, 1e3)
        return output_dbm(y1) - pout

    gain0 = math.sqrt(2 * R0_OHM * 1e-3) * wanted[0] / amplitude[0]
    vsat0 = 1.05 * math.sqrt(2 * R0_OHM * 1e-3) * wanted.max()
    best = None
    for expansion0 in (0.1, 1.0, 10.0):
        q, r = least_squares(residuals, [math.log(gain0), math.sqrt(expansion0), math.log(vsat0), math.log(1.5)])
        if best is None or r @ r < best[1] @ best[1]:
            best = (q, r)
    q, r = best
    if not np.all(np.isfinite(r)) or np.abs(r).max() > 3.0:
        raise ValueError(f"the transfer fit did not converge (worst residual {np.abs(r).max():.3g} dB)")
    return unpack(q), r


def fit_supply(pin_dbm, pdc_w, vdd_v, idle_a, transfer):
    """Class-B slope and knee from the same sweep's supply power, with the idle current given.
    Returns the Supply and its residuals in % of Pdc."""
    pin, (pdc,) = checked(pin_dbm, pdc_w)
    if not (vdd_v > 0 and idle_a > 0):
        raise ValueError("the supply fit needs a positive supply voltage and idle current")
    amplitude = input_amplitude_v(pin)

    def unpack(q):
        return Supply(idle_a, bounded_exp(q[0]), 1 + min(bounded_exp(q[1]), KNEE_MAX - 1))

    def residuals(q):
        return 100 * (vdd_v * unpack(q).mean_a(transfer, amplitude) - pdc) / pdc

    q, r = least_squares(residuals, [math.log(0.02), math.log(2.0)])
    if not np.all(np.isfinite(r)) or np.abs(r).max() > 25.0:
        raise ValueError(f"the supply fit did not converge (worst residual {np.abs(r).max():.3g} %)")
    return unpack(q), r


def fit_idle(table_a):
    """Straight line through the idle supply current of codes 0..15: (I0, Ilsb, worst residual in A)."""
    table = np.asarray(table_a, dtype=float)
    if table.shape != (16,) or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("the idle law needs sixteen positive, finite readings, one for each code")
    codes = np.arange(16)
    slope, offset = np.polyfit(codes, table, 1)
    if slope <= 0:
        raise ValueError(f"the idle current falls with the code ({1e3 * slope:.4g} mA a code)")
    return float(offset), float(slope), float(np.abs(table - (offset + slope * codes)).max())


def exponent(value_ref, value_far, idle_ref, idle_far):
    """a in value = value_ref (idle / idle_ref)^a, from two codes."""
    if not all(map(math.isfinite, (value_ref, value_far, idle_ref, idle_far))) or min(value_ref, value_far) <= 0:
        raise ValueError("a scaling exponent needs two positive, finite values")
    if not (idle_ref > 0 and idle_far > 0) or abs(math.log(idle_far / idle_ref)) < 1e-3:
        raise ValueError("a scaling exponent needs two codes of clearly different idle current")
    return math.log(value_far / value_ref) / math.log(idle_far / idle_ref)


def worst(residuals, labels):
    """The residual of largest magnitude, either sign, and its label."""
    residuals = [float(value) for value in residuals]
    if not residuals or len(residuals) != len(labels) or not all(map(math.isfinite, residuals)):
        raise ValueError("residuals and labels do not pair up, or one is not finite")
    index = max(range(len(residuals)), key=lambda k: abs(residuals[k]))
    return labels[index], residuals[index]


@dataclasses.dataclass(frozen=True)
class Model:
    """One corner's parameter set, as the compiled model takes it."""

    transfer: Transfer
    supply: Supply
    cref: int
    idle0: float
    idlelsb: float
    gain_exp: float = 0.0
    expansion_exp: float = 0.0
    vsat_exp: float = 0.0
    classb_exp: float = 0.0
    smooth_exp: float = 0.0
    knee_exp: float = 0.0

    def parameters(self):
        return {"gain": self.transfer.gain, "expansion": self.transfer.expansion, "vsat": self.transfer.vsat,
                "smooth": self.transfer.smooth, "classb": self.supply.classb, "knee": self.supply.knee,
                "cref": self.cref, "idle0": self.idle0, "idlelsb": self.idlelsb, "gain_exp": self.gain_exp,
                "expansion_exp": self.expansion_exp, "vsat_exp": self.vsat_exp, "classb_exp": self.classb_exp,
                "smooth_exp": self.smooth_exp, "knee_exp": self.knee_exp}

    def card(self, name):
        words = [f"{key}={value}" if key == "cref" else f"{key}={value:.8g}" for key, value in self.parameters().items()]
        return f".model {name} aucab_pa " + " ".join(words)

    def at_code(self, code):
        """Transfer and supply at another code, as the model's scaling laws give them."""
        ratio = (self.idle0 + self.idlelsb * code) / (self.idle0 + self.idlelsb * self.cref)
        transfer = Transfer(self.transfer.gain * ratio ** self.gain_exp,
                            self.transfer.expansion * ratio ** self.expansion_exp,
                            self.transfer.vsat * ratio ** self.vsat_exp,
                            0.5 + (self.transfer.smooth - 0.5) * ratio ** self.smooth_exp)
        supply = Supply(self.idle0 + self.idlelsb * code, self.supply.classb * ratio ** self.classb_exp,
                        1 + (self.supply.knee - 1) * ratio ** self.knee_exp)
        return transfer, supply


def scaled(reference, far, code_ref, code_far, idle0, idlelsb):
    """The model at code_ref, its exponents from the fits at code_ref and code_far ((Transfer, Supply) each)."""
    idle_ref, idle_far = idle0 + idlelsb * code_ref, idle0 + idlelsb * code_far
    (t_ref, s_ref), (t_far, s_far) = reference, far
    if t_ref.expansion > 0 and t_far.expansion > 0:
        expansion_exp = exponent(t_ref.expansion, t_far.expansion, idle_ref, idle_far)
    else:
        expansion_exp = 0.0
    return Model(t_ref, Supply(idle_ref, s_ref.classb, s_ref.knee), code_ref, idle0, idlelsb,
                 gain_exp=exponent(t_ref.gain, t_far.gain, idle_ref, idle_far),
                 expansion_exp=expansion_exp,
                 vsat_exp=exponent(t_ref.vsat, t_far.vsat, idle_ref, idle_far),
                 classb_exp=exponent(s_ref.classb, s_far.classb, idle_ref, idle_far),
                 smooth_exp=exponent(above(t_ref.smooth, 0.5), above(t_far.smooth, 0.5), idle_ref, idle_far),
                 knee_exp=exponent(above(s_ref.knee, 1), above(s_far.knee, 1), idle_ref, idle_far))


def above(value, bound):
    """How far a fitted value lies above its bound, floored so that a fit that ends on the bound
    still gives a finite exponent."""
    return max(value - bound, 1e-6)
