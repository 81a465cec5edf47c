# ============================================================================
# model.py   behavioural model parameters from block runs
# ============================================================================

import math

import numpy as np

RANGES = ("tx", "listen")
CODES = range(16)
LARGE_AMPLITUDES = (0.2, 0.4, 0.6, 0.8)
LARGE_FREQUENCY = 2.44e9


class ModelError(ValueError):
    """Block data that cannot give a model parameter."""


def _check(frequency, values, name):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.size < 3 or values.shape != frequency.shape:
        raise ModelError(f"{name}: need three or more points of matching length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise ModelError(f"{name}: a value is not finite")
    if np.any(frequency <= 0):
        raise ModelError(f"{name}: frequency must be positive")
    return frequency, values


# ----------------------------------------------------------------------------
# Small-signal fit
# ----------------------------------------------------------------------------
def fit_shunt(frequency, admittance):
    """g and c of g + j w c, least squares."""
    frequency, admittance = _check(frequency, admittance, "fit_shunt")
    omega = 2 * math.pi * frequency
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(omega * admittance.imag) / np.sum(omega * omega))
    if capacitance <= 0:
        raise ModelError(f"fit_shunt: capacitance {capacitance:.3g} F is not positive")
    if conductance < 0:
        raise ModelError(f"fit_shunt: conductance {conductance:.3g} S is negative")
    return conductance, capacitance


# ----------------------------------------------------------------------------
# Transconductor, small and large signal
# ----------------------------------------------------------------------------
_ANGLE = np.linspace(0, 2 * math.pi, 1025)


def fundamental(time, signal, frequency, cycles):
    """Complex amplitude at frequency over the last whole cycles of a run."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 2:
        raise ModelError("fundamental: time and signal differ in length")
    start = time[-1] - cycles / frequency
    if start < time[0]:
        raise ModelError(f"fundamental: the run holds fewer than {cycles} cycles")
    grid = np.linspace(start, time[-1], 64 * cycles + 1)
    values = np.interp(grid, time, signal)
    phasor = np.exp(-2j * math.pi * frequency * grid)
    return complex(2 * np.trapezoid(values * phasor, grid) / (grid[-1] - grid[0]))


def tanh_gain(drive):
    """Fundamental of tanh(drive sin x) over drive sin x, the describing function."""
    drive = np.atleast_1d(np.asarray(drive, dtype=float))
    if np.any(drive < 0):
        raise ModelError("tanh_gain: drive must not be negative")
    gain = np.ones_like(drive)
    large = drive > 1e-9
    products = np.tanh(drive[large, None] * np.sin(_ANGLE)) * np.sin(_ANGLE)
    gain[large] = np.trapezoid(products, _ANGLE, axis=1) / math.pi / drive[large]
    return gain


def core_admittance(parameters, omega, amplitudes):
    """Admittance of g + j w c and imax tanh(gm v_lag / imax) at peak amplitudes.

    parameters holds g, c, gm, tau and imax. The transconductance pushes
    current into the tank, so its share has the opposite sign.
    """
    lag = 1 / (1 + 1j * omega * parameters["tau"])
    drive = parameters["gm"] * abs(lag) * np.asarray(amplitudes, dtype=float) / parameters["imax"]
    return (parameters["g"] + 1j * omega * parameters["c"]
            - parameters["gm"] * tanh_gain(drive) * lag)


def fit_core(frequency, amplitudes, admittances, tau_max=150e-12):
    """g, c, gm, tau and imax of the transconductor at one frequency.

    admittances are the block's differential admittance at each peak
    amplitude (0 for the .ac run). For each tau and gm / imax on a grid the
    model is linear in g, c and gm, which are solved by least squares; the
    grid is refined three times around its best point.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    admittances = np.asarray(admittances, dtype=complex)
    if amplitudes.size < 3 or amplitudes.shape != admittances.shape:
        raise ModelError("fit_core: need three or more amplitudes with their admittances")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(admittances))):
        raise ModelError("fit_core: a value is not finite")
    if np.count_nonzero(amplitudes > 0) < 2:
        raise ModelError("fit_core: need two or more large-signal amplitudes")
    if np.any(admittances[amplitudes == 0].real >= 0):
        raise ModelError("fit_core: the small-signal admittance has no negative conductance")
    omega = 2 * math.pi * frequency
    target = np.concatenate([admittances.real, admittances.imag])

    def solve(tau, ratio):
        lag = 1 / (1 + 1j * omega * tau)
        gain = tanh_gain(ratio * abs(lag) * amplitudes)
        ones, zeros = np.ones_like(amplitudes), np.zeros_like(amplitudes)
        matrix = np.column_stack([
            np.concatenate([ones, zeros]),
            np.concatenate([zeros, omega * ones]),
            np.concatenate([-gain * lag.real, -gain * lag.imag]),
        ])
        solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
        return float(np.sum((matrix @ solution - target) ** 2)), solution

    taus = np.linspace(0, tau_max, 41)
    ratios = np.linspace(math.log(0.5), math.log(500), 41)
    for rounds in range(4):
        errors = np.array([[solve(tau, math.exp(ratio))[0] for ratio in ratios] for tau in taus])
        row, column = np.unravel_index(np.argmin(errors), errors.shape)
        if rounds == 0 and (row == taus.size - 1 or column in (0, ratios.size - 1)):
            raise ModelError("fit_core: the best fit lies on the edge of its range")
        tau, ratio = taus[row], math.exp(ratios[column])
        taus = np.linspace(taus[max(row - 1, 0)], taus[min(row + 1, taus.size - 1)], 21)
        ratios = np.linspace(ratios[max(column - 1, 0)], ratios[min(column + 1, ratios.size - 1)], 21)

    g, c, gm = solve(tau, ratio)[1]
    if gm <= 0 or c <= 0:
        raise ModelError(f"fit_core: gm {gm:.3g} S and c {c:.3g} F must be positive")
    return {"g": float(g), "c": float(c), "gm": float(gm), "tau": float(tau),
            "imax": float(gm / ratio)}


# ----------------------------------------------------------------------------
# Centre tap
# ----------------------------------------------------------------------------
def thevenin(currents, voltages):
    """Resistance of a node from a current sweep into it."""
    currents = np.asarray(currents, dtype=float)
    voltages = np.asarray(voltages, dtype=float)
    if currents.size < 2 or currents.shape != voltages.shape:
        raise ModelError("thevenin: need two or more points")
    slope = np.polyfit(currents, voltages, 1)[0]
    if slope <= 0:
        raise ModelError(f"thevenin: resistance {slope:.3g} ohm is not positive")
    return float(slope)


# ----------------------------------------------------------------------------
# Parameter card
# ----------------------------------------------------------------------------
def model_card(name, parameters, sources):
    """An ngspice .model line for lasquen_osc, with each parameter's run."""
    lines = [f".model {name} lasquen_osc"]
    width = max(len(key) for key in parameters)
    for key in sorted(parameters):
        value = parameters[key]
        if not math.isfinite(value):
            raise ModelError(f"model_card: {key} is not finite")
        lines.append(f"+ {key:<{width}} = {value:.6e}    $ {sources[key]}")
    return "\n".join(lines) + "\n"
