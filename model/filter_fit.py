# -----------------------------------------------------------------------------
# filter_fit.py    R1, C1 and C2 from the filter's admittance
# -----------------------------------------------------------------------------

import numpy as np
from scipy.optimize import minimize_scalar

FIT_TOLERANCE = 0.05


def _linear_part(omega, admittance, tau):
    """C2, C1 and a shunt conductance G for one R1 C1 time constant, by least squares.

    Y / (j w) = C2 + C1 / (1 + j w tau) + G / (j w) is linear in the three.
    """
    target = admittance / (1j * omega)
    columns = np.column_stack([np.ones_like(omega), 1 / (1 + 1j * omega * tau), 1 / (1j * omega)])
    weight = 1 / np.abs(target)
    system = columns * weight[:, None]
    rhs = target * weight
    stacked = np.vstack([system.real, system.imag])
    solution, *_ = np.linalg.lstsq(stacked, np.concatenate([rhs.real, rhs.imag]), rcond=None)
    residual = np.abs(columns @ solution - target) * weight
    return solution, residual


def fit_filter(frequency_hz, admittance):
    """R1, C1 and C2 of the series R1-C1 branch with C2 in shunt, from Y(f)."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency_hz.ndim != 1 or frequency_hz.size < 6 or admittance.shape != frequency_hz.shape:
        raise ValueError("the filter fit needs six or more points of frequency and admittance")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(admittance))):
        raise ValueError("the filter's admittance holds NaN or infinity")
    if np.any(frequency_hz <= 0) or np.any(admittance == 0):
        raise ValueError("the filter's frequencies and admittance must be non-zero")
    omega = 2 * np.pi * frequency_hz

    def cost(log_tau):
        return np.sum(_linear_part(omega, admittance, 10 ** log_tau)[1] ** 2)

    span = np.log10(1 / omega[-1]), np.log10(1 / omega[0])
    grid = np.linspace(*span, 41)
    best = grid[np.argmin([cost(point) for point in grid])]
    step = grid[1] - grid[0]
    log_tau = minimize_scalar(cost, bounds=(best - step, best + step), method="bounded").x

    tau = 10 ** log_tau
    (c2, c1, _), residual = _linear_part(omega, admittance, tau)
    if c1 <= 0 or c2 <= 0:
        raise ValueError(f"the fit gives C1 = {c1:.3g} F and C2 = {c2:.3g} F")
    if np.max(residual) > FIT_TOLERANCE:
        raise ValueError(f"the admittance departs {np.max(residual):.1%} from an R1-C1-C2 filter")
    return float(tau / c1), float(c1), float(c2)
