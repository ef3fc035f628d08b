"""Input impedance of the triple-coupled tank (Triple-Coupled LC Tanks, Section II.A).

Couplings follow ngspice's K element: a positive k puts +j w M in the
impedance matrix. The paper's Eq. (1) writes -j w M, which is every k negated
here (see Coupling.paper). Only the sign of k12 k13 k23 changes the result.
"""

import math
import numbers
from dataclasses import dataclass

import numpy as np


class TankError(ValueError):
    """A tank or coupling that the analysis refuses."""


def _finite(name, value):
    if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
        raise TankError(f"{name} = {value!r} is not a finite number")


def _store_floats(record):
    for field in record.__dataclass_fields__:
        _finite(field, getattr(record, field))
        object.__setattr__(record, field, float(getattr(record, field)))


@dataclass(frozen=True)
class Tank:
    """Primary Lp, Rp and the two secondaries Ls, Rs closed by Cs, in H, ohm and F."""

    lp: float
    ls1: float
    ls2: float
    rp: float
    rs1: float
    rs2: float
    cs1: float
    cs2: float

    def __post_init__(self):
        _store_floats(self)
        for name in ("lp", "ls1", "ls2", "cs1", "cs2"):
            if getattr(self, name) <= 0:
                raise TankError(f"{name} = {getattr(self, name)!r} must be positive")
        for name in ("rp", "rs1", "rs2"):
            if getattr(self, name) < 0:
                raise TankError(f"{name} = {getattr(self, name)!r} must not be negative")

    def swapped(self):
        """The same tank with its secondaries exchanged."""
        return Tank(self.lp, self.ls2, self.ls1, self.rp, self.rs2, self.rs1, self.cs2, self.cs1)


@dataclass(frozen=True)
class Coupling:
    """Coupling factors k12 (primary to Ls1), k13 (primary to Ls2) and k23."""

    k12: float
    k13: float
    k23: float

    def __post_init__(self):
        _store_floats(self)
        for name in ("k12", "k13", "k23"):
            value = getattr(self, name)
            if abs(value) >= 1:
                raise TankError(f"|{name}| = {abs(value)!r} must be below 1")

    @classmethod
    def paper(cls, k12, k13, k23):
        """Couplings written with the paper's -j w M sign."""
        return cls(-k12, -k13, -k23)

    def swapped(self):
        """The couplings seen with the secondaries exchanged."""
        return Coupling(self.k13, self.k12, self.k23)

    def matrix(self):
        return np.array([
            [1.0, self.k12, self.k13],
            [self.k12, 1.0, self.k23],
            [self.k13, self.k23, 1.0],
        ])

    def least_eigenvalue(self):
        return float(np.linalg.eigvalsh(self.matrix())[0])

    @property
    def passive(self):
        """The inductance matrix is positive definite exactly when this matrix is.

        A least eigenvalue within 1e-12 of zero is a coupling on the bound,
        which is singular, so it counts as not passive.
        """
        return self.least_eigenvalue() > 1e-12

    def why_not_passive(self):
        """Empty for a passive coupling, else the reason in words."""
        if self.passive:
            return ""
        return (f"not positive definite: least eigenvalue {self.least_eigenvalue():.4g}, "
                "so the coils could deliver energy")

    def require_passive(self):
        if not self.passive:
            raise TankError(f"coupling {self} is {self.why_not_passive()}")


def passive_bound(k23):
    """Largest |k| with k12 = k13 = k that keeps the coupling passive: 2 k^2 < 1 + k23."""
    _finite("k23", k23)
    if abs(k23) >= 1:
        raise TankError(f"|k23| = {abs(k23)!r} must be below 1")
    return math.sqrt((1 + k23) / 2)


def _frequency(f):
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise TankError(f"frequency {f!r} must be positive and finite")
    return f


def _paper_mutuals(tank, coupling):
    """M12, M13, M23 in the paper's sign, which is ngspice's negated."""
    return (-coupling.k12 * math.sqrt(tank.lp * tank.ls1),
            -coupling.k13 * math.sqrt(tank.lp * tank.ls2),
            -coupling.k23 * math.sqrt(tank.ls1 * tank.ls2))


def _checked(tank, coupling, f, passive_only):
    if not isinstance(tank, Tank) or not isinstance(coupling, Coupling):
        raise TankError("a Tank and a Coupling are needed")
    if passive_only:
        coupling.require_passive()
    return _frequency(f)


def exact(tank, coupling, f, passive_only=True):
    """Zin at the primary, Eq. (2), from complex impedances.

    The first and last coupling terms of Eq. (2) are taken over the common
    denominator, which is the same expression and stays finite where S2 is
    zero. With passive_only=False a coupling that is not passive is evaluated
    too, for the paper's own sweeps.
    """
    w = 2 * np.pi * _checked(tank, coupling, f, passive_only)
    m12, m13, m23 = _paper_mutuals(tank, coupling)
    p = tank.rp + 1j * w * tank.lp
    s1 = tank.rs1 + 1j * w * tank.ls1 + 1 / (1j * w * tank.cs1)
    s2 = tank.rs2 + 1j * w * tank.ls2 + 1 / (1j * w * tank.cs2)
    common = w**2 * m23**2 + s1 * s2
    return p + (w**2 * m12**2 * s2 + w**2 * m13**2 * s1 + 2j * w**3 * m12 * m13 * m23) / common


def simplified(tank, coupling, f, passive_only=True):
    """Zin = R_triple + j w L_triple from Eq. (8) and (9) as printed.

    The printed form has one secondary. Unequal secondaries are taken at the
    mean of their Rs and of their reactance w Ls - 1/(w Cs), while each M
    keeps its own inductances.
    """
    w = 2 * np.pi * _checked(tank, coupling, f, passive_only)
    m12, m13, m23 = _paper_mutuals(tank, coupling)
    rs = (tank.rs1 + tank.rs2) / 2
    lsc = (w * tank.ls1 - 1 / (w * tank.cs1) + w * tank.ls2 - 1 / (w * tank.cs2)) / 2
    m1 = w**2 * (m12**2 + m13**2)
    m2 = w**2 * m12 * m13 * m23
    w2m23 = w**2 * m23**2

    r_dr = rs**3 - 3 * rs * lsc**2 + w2m23 * rs
    l_dr = 3 * rs**2 * lsc - lsc**3 + w2m23 * lsc
    denominator = r_dr**2 + l_dr**2
    r_eff = rs * (m1 * (lsc**4 + lsc**2 * w2m23) + m2 * 4 * w * lsc**3) / denominator
    l_eff = (lsc**2 / w) * (w2m23 * (lsc * m1 + 2 * w * m2)
                            - (lsc**3 * m1 + 2 * w * m2 * lsc**2)) / denominator
    return tank.rp + r_eff + 1j * w * (tank.lp + l_eff)


def quality(z):
    """Q = X / R, Eq. (10); infinite for a lossless tank."""
    z = complex(z)
    if z.real == 0:
        return math.copysign(math.inf, z.imag)
    return z.imag / z.real


def inductance(z, f):
    return complex(z).imag / (2 * math.pi * float(_frequency(f)))
