"""Series-inductance models of square spirals."""

import math
from dataclasses import dataclass

from gibbon_coil.geometry import Effective

MU0 = 4e-7 * math.pi

# Mohan's coefficients for square spirals, as the reference paper gives them
K1, K2 = 2.34, 2.75
C1, C2, C3, C4 = 1.27, 2.07, 0.18, 0.13

MODELS = ("MW", "MC", "J", "A")


def l_mw(n, d_out, d_in):
    """Modified Wheeler formula, eq. (1) of the reference paper, in henries."""
    d_avg = (d_out + d_in) / 2
    rho = (d_out - d_in) / (d_out + d_in)
    return K1 * MU0 * n ** 2 * d_avg / (1 + K2 * rho)


def l_mc(n, d_out, d_in):
    """Current-sheet approximation, eq. (2) of the reference paper, in henries."""
    d_avg = (d_out + d_in) / 2
    rho = (d_out - d_in) / (d_out + d_in)
    return MU0 * n ** 2 * d_avg * C1 / 2 * (math.log(C2 / rho) + C3 * rho + C4 * rho ** 2)


def jenei_length(n, d_out, w, s):
    """Total length l_tot of Jenei's model: (4n + 1) d_out - (4n^2 - n)(w + s).

    The reference paper leaves l_tot open. This is Greenhouse's length of a
    square spiral with its lead, which gives the paper's L_J of its inductor 4
    (whole turns) to 0.0001 nH; the study shows the drawn centre line beside it.
    """
    return (4 * n + 1) * d_out - (4 * n ** 2 - n) * (w + s)


def d_plus(n, w, s):
    """Mean distance d+ between positively coupled segments, for eq. (3)."""
    whole = math.floor(n)
    return (w + s) * (3 * n - 2 * whole - 1) * (whole + 1) / (3 * (2 * n - whole - 1))


def l_j(n, w, s, l_tot):
    """Jenei's model, eq. (3) of the reference paper, in henries.

    M+ is Greenhouse's mutual inductance of two parallel runs of length
    l_tot / 4n at distance d+, so the bracket of the paper's printed M+J holds
    all three terms; as printed, the last two would be dimensionless.
    """
    self_term = MU0 / (2 * math.pi) * l_tot * (math.log(l_tot / (n * (w + s))) - 0.2)
    minus = 0.47 * MU0 * l_tot * n / (2 * math.pi)

    # Skip M+ for a single turn, where d+ is 0 / 0 and (n - 1) is 0
    if n <= 1:
        return self_term - minus
    x = l_tot / (4 * n * d_plus(n, w, s))
    plus = MU0 / (2 * math.pi) * l_tot * (n - 1) * (
        math.log(math.sqrt(1 + x ** 2) + x) - math.sqrt(1 + 1 / x ** 2) + 1 / x)
    return self_term + plus - minus


def log_p(n):
    """ln P of eq. (4), with P = 1! 2! ... (N_i - 1)! and N_i the whole turns.

    The reference paper writes the last factor as (n - 1)!, which is not
    defined for a fractional n; with N_i the product gives the paper's L_A of all
    four of its inductors, and the study shows the effect of running it to
    (ceil(n) - 1)! instead.
    """
    return sum(math.lgamma(k + 1) for k in range(1, math.floor(n)))


def l_a(n, w, s, d_avg, log_product=log_p):
    """Asgaran's model, eq. (4) of the reference paper, in henries."""
    whole = math.floor(n)
    d_s = d_avg + w / 2
    self_term = 2 * MU0 * n / math.pi * (d_avg * (0.5 + math.log(2 * d_avg / w)) + 0.178 * w)
    minus = 2 * MU0 / math.pi * 0.47 * n ** 2 * d_avg
    plus = 2 * MU0 / math.pi * (
        whole * (2 * n - whole - 1) * d_s * (math.log(2 * d_s / (w + s)) - 1)
        - 2 * d_s * (log_product(n) + (n - whole) * math.lgamma(whole + 1))
        + (w + s) * (math.sqrt(2) - math.log(1 + math.sqrt(2))) / 3 * whole * (whole + 1) * (3 * n - 2 * whole - 1))
    return self_term + plus - minus


def inductance_of(model, n, d_out, d_in, w, s):
    """Series inductance by one of MODELS from the shape's quantities, in henries."""
    if model == "MW":
        return l_mw(n, d_out, d_in)
    if model == "MC":
        return l_mc(n, d_out, d_in)
    if model == "J":
        return l_j(n, w, s, jenei_length(n, d_out, w, s))
    if model == "A":
        return l_a(n, w, s, (d_out + d_in) / 2)
    raise ValueError(f"unknown model {model!r}; the models are {', '.join(MODELS)}")


def inductance(model, spiral):
    """Series inductance of `spiral` by one of MODELS, in henries."""
    return inductance_of(model, spiral.n, spiral.d_out, spiral.d_in, spiral.w, spiral.s)


@dataclass(frozen=True)
class Factors:
    """The four adjustment factors: s, w and d_out in metres, n in turns."""

    ds: float = 0.0
    dw: float = 0.0
    dn: float = 0.0
    ddout: float = 0.0


def adjust(spiral, factors):
    """The effective shape: each factor added to its quantity, d_in following.

    A shape that the factors make impossible raises geometry.ShapeError; the
    effective width and spacing may fall under the met5 rules (`Effective`).
    """
    return Effective(spiral.d_out + factors.ddout, spiral.n + factors.dn, spiral.w + factors.dw, spiral.s + factors.ds)


def adjusted_inductance(model, spiral, factors):
    """Series inductance of the effective shape, in henries."""
    return inductance(model, adjust(spiral, factors))
