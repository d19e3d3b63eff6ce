import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .corners import point_files, run_deck
from .model_run import run_model, write_params
from .spice import ROOT, SimulationError, one_figure, parse_figures, read_wrdata

CODES = np.arange(16)
BITS = ((CODES[:, None] >> np.arange(4)) & 1).astype(float)
TANK_L = 11.7e-9            # Ld of the top level; the fit finds the capacitances behind it
CARRIER_HZ = 866e6
DETECTOR_STEPS = 10
DROOP_SPANS = 5
HOLD_ACQUIRE = 75e-9        # det_reset release to hold in the FSM's step
FIT_RMS_LIMIT_DB = 0.5      # a worse gain fit fails the run
FIT_SPOT_LIMIT_DB = 0.25    # as does one further off at 866 MHz at any code
FIT_LIMIT_V = 2e-3          # and so does a detector curve further off than this


def carrier_emf(carrier_dbm):
    """Peak EMF of a 50 ohm source with this available power."""
    return float(np.sqrt(8 * 50 * 1e-3 * 10 ** (carrier_dbm / 10)))


# GAIN AGAINST CODE AND FREQUENCY

def gain_db(params, frequency, codes=CODES):
    """S21 in dB of the model at each code (rows) and frequency (columns)."""
    codes = np.asarray(codes)
    bits = ((codes[:, None] >> np.arange(4)) & 1).astype(float)
    capacitance = params["tank_c_fixed_f"] + bits @ np.array(
        [params[f"tank_c_bit{bit}_f"] for bit in range(4)])
    f0 = 1 / (2 * np.pi * np.sqrt(params["tank_l_h"] * capacitance))
    q = params["tank_q0"] + params["tank_q_per_code"] * codes
    peak = params["s21_peak_db0"] + params["s21_peak_db_per_code"] * codes
    frequency = np.atleast_1d(frequency)[None, :]
    tank = (frequency / f0[:, None] - f0[:, None] / frequency) * q[:, None]
    match = (frequency / params["input_f_hz"] - params["input_f_hz"] / frequency) * params["input_q"]
    return peak[:, None] - 10 * np.log10(1 + tank ** 2) - 10 * np.log10(1 + match ** 2)


GAIN_NAMES = ["s21_peak_db0", "s21_peak_db_per_code", "input_f_hz", "input_q", "tank_q0",
              "tank_q_per_code", "tank_c_fixed_f", "tank_c_bit0_f", "tank_c_bit1_f",
              "tank_c_bit2_f", "tank_c_bit3_f"]
GAIN_SCALE = np.array([1, 1, 1e6, 1, 1, 1, 1e-12, 1e-12, 1e-12, 1e-12, 1e-12])


def read_gain_sweep(folder):
    frequency, s21, tank = None, [], []
    for code in CODES:
        data = read_wrdata(Path(folder) / f"gain_{code}.txt", 4)
        if frequency is None:
            frequency = data[:, 0]
        elif data.shape[0] != frequency.size or not np.allclose(data[:, 0], frequency):
            raise SimulationError(f"gain_{code}.txt: its frequencies differ from code 0's")
        s21.append(2 * (data[:, 1] + 1j * data[:, 3]))
        tank.append(data[:, 5] + 1j * data[:, 7])
    return frequency, np.array(s21), np.array(tank)


def fit_gain(frequency, s21, tank):
    """Tank and input-match parameters from S21 at every code over frequency.

    Returns (params, fit), fit holding the model's error against the sweep: its rms
    over every code and frequency, and its worst at 866 MHz, in dB.
    """
    measured = 20 * np.log10(np.abs(s21))
    spot = int(np.argmin(np.abs(frequency - CARRIER_HZ)))
    if abs(frequency[spot] - CARRIER_HZ) > 1.0:
        raise SimulationError("the gain sweep has no point at 866 MHz")
    weight = np.ones_like(frequency)
    weight[spot] = 3.0

    # Start from the peak of each code: 1/(w^2 L) is linear in the bank's bits.
    peaks = frequency[np.argmax(measured, axis=1)]
    design = np.hstack([np.ones((16, 1)), BITS])
    capacitance = 1 / ((2 * np.pi * peaks) ** 2 * TANK_L)
    start_caps, *_ = np.linalg.lstsq(design, capacitance, rcond=None)
    start = np.concatenate([[measured.max() + 1.0, 0.0, 850.0, 2.0, 3.5, 0.0],
                            start_caps / 1e-12])

    def unpack(vector):
        params = dict(zip(GAIN_NAMES, vector * GAIN_SCALE))
        params["tank_l_h"] = TANK_L
        return params

    def residual(vector):
        return ((gain_db(unpack(vector), frequency) - measured) * weight).ravel()

    result = least_squares(residual, start, x_scale="jac")
    if not result.success:
        raise SimulationError(f"the gain fit did not converge: {result.message}")
    params = unpack(result.x)
    error = gain_db(params, frequency) - measured
    if np.sqrt(np.mean(error ** 2)) > FIT_RMS_LIMIT_DB:
        raise SimulationError(f"the gain fit is {np.sqrt(np.mean(error ** 2)):.2f} dB rms off the sweep")
    if np.max(np.abs(error[:, spot])) > FIT_SPOT_LIMIT_DB:
        worst = int(np.argmax(np.abs(error[:, spot])))
        raise SimulationError(f"the gain fit is {error[worst, spot]:+.2f} dB off at 866 MHz at code {worst}")
    ratio = 20 * np.log10(np.abs(tank[:, spot])) - measured[:, spot]
    params["tank_over_s21_db"] = float(np.mean(ratio))
    fit = {"rms_db": float(np.sqrt(np.mean(error ** 2))),
           "spot_db": float(np.max(np.abs(error[:, spot]))),
           "model_s21_db": gain_db(params, [CARRIER_HZ])[:, 0]}
    return params, fit


# DETECTOR WITH HOLD

def detector_curve(amplitude, c0, gain, knee):
    """Held level against tank amplitude: linear peak detection above the knee,
    square law below it."""
    return c0 + gain * np.sqrt(np.asarray(amplitude) ** 2 + knee ** 2)


def fit_detector(figures):
    """Detector parameters from model_detector's figures, and the hold's settling
    error (held less detector output) over the run, which the curve includes."""
    def series(name, count):
        return np.array([one_figure(figures, f"{name}_{index}") for index in range(count)])

    amplitude = series("amplitude", DETECTOR_STEPS)
    track = series("track", DETECTOR_STEPS)
    held = series("held", DETECTOR_STEPS)
    droop = series("droop", DROOP_SPANS)
    if np.any(amplitude <= 0) or np.any(np.diff(amplitude[::2]) <= 0):
        raise SimulationError("the detector run's tank amplitudes do not rise from step to step")

    # The curve maps amplitude to the value held on A, so the hold's own settling
    # error is part of it; B holds a_to_b more. What the fit leaves is repeatability.
    on_b = np.arange(DETECTOR_STEPS) % 2 == 1

    def residual(vector):
        return detector_curve(amplitude, *vector[:3]) + vector[3] * on_b - held

    result = least_squares(residual, [held.min() - 0.1, 0.8, 0.1, 0.0],
                           x_scale=[0.1, 0.1, 0.01, 1e-3])
    c0, gain, knee, a_to_b = result.x
    if gain <= 0:
        raise SimulationError("the detector's held level does not rise with the tank amplitude")
    if not result.success or np.max(np.abs(result.fun)) > FIT_LIMIT_V:
        raise SimulationError(f"the detector curve misses the run by {1e3 * np.max(np.abs(result.fun)):.2f} mV")
    settle = held - track
    params = {
        "det_c0_v": float(c0),
        "det_gain": float(gain),
        "det_knee_v": float(abs(knee)),
        "det_a_to_b_v": float(a_to_b),
        "det_droop_v_per_s": float(np.mean(droop)),
        "det_repeat_v": float(np.max(result.fun) - np.min(result.fun)),
        "det_reset_v": one_figure(figures, "reset_level"),
        "det_acquire_min_s": HOLD_ACQUIRE - 5e-9,
    }
    return params, {"settle_low_v": float(settle.min()), "settle_high_v": float(settle.max())}


def comparator_params(low, high):
    """Comparator parameters from model_comparator's figures at the lowest and the
    highest held level."""
    params = {}
    for side, figures in (("low", low), ("high", high)):
        offset = one_figure(figures, "offset_v")
        bound = one_figure(figures, "offset_bound_v")
        if abs(offset) > 0.95 * bound:
            raise SimulationError(f"the comparator's offset at the {side} common mode lies at the "
                                  f"bisection's bound of {1e3 * bound:g} mV")
        params[f"cmp_cm_{side}_v"] = one_figure(figures, "cm_v")
        # The deck gives the input difference at which the decision flips; the model
        # adds its negative to hold_a - hold_b.
        params[f"cmp_offset_{side}_v"] = -offset
    both = (low, high)
    params["cmp_noise_v"] = max(one_figure(figures, "noise_v") for figures in both)
    params["cmp_kick_common_v"] = float(np.mean([one_figure(figures, f"kick_common_v_{decision}")
                                                 for figures in both for decision in "ab"]))
    for decision in "ab":
        params[f"cmp_kick_diff_{decision}_v"] = float(np.mean(
            [one_figure(figures, f"kick_diff_v_{decision}") for figures in both]))
    return params


# BLOCK SIMULATIONS

def held_range(params, carrier_dbm):
    """Held levels at the weakest and strongest codes for this carrier."""
    s21 = gain_db(params, [CARRIER_HZ])[:, 0]
    amplitude = carrier_emf(carrier_dbm) * 10 ** ((s21 + params["tank_over_s21_db"]) / 20)
    levels = detector_curve(amplitude, params["det_c0_v"], params["det_gain"], params["det_knee_v"])
    return float(levels.min()), float(levels.max())


def characterise(folder, header_path, netlist_path, carrier_dbm=-25.0):
    """Runs the three block simulations and returns (params, gain fit)."""
    folder = Path(folder)
    run_deck("model_gain", folder / "gain", header_path, netlist_path)
    params, fit = fit_gain(*read_gain_sweep(folder / "gain"))
    params["carrier_hz"] = CARRIER_HZ
    params["carrier_emf_v"] = carrier_emf(carrier_dbm)

    log = run_deck("model_detector", folder / "detector", header_path, netlist_path)
    detector, settle = fit_detector(parse_figures(log))
    params.update(detector)
    fit.update(settle)

    # The comparator's offset is found at both ends of the levels held in a search,
    # in two ngspice runs at once.
    levels = held_range(params, carrier_dbm)
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = list(pool.map(
            lambda side: run_deck("model_comparator", folder / f"comparator_{side[0]}", header_path,
                                  netlist_path, params={"cm": f"{side[1]:.4f}"}),
            zip(("low", "high"), levels)))
    params.update(comparator_params(*(parse_figures(log) for log in logs)))
    return params, fit


def fit_summary(params, fit):
    return (f"gain fit {fit['rms_db']:.3f} dB rms over the sweep, "
            f"at most {fit['spot_db']:.3f} dB off at 866 MHz; hold settling "
            f"{1e3 * fit['settle_low_v']:.2f} to {1e3 * fit['settle_high_v']:.2f} mV; detector "
            f"{1e3 * params['det_c0_v']:.1f} mV + {params['det_gain']:.3f} sqrt(A^2 + "
            f"({1e3 * params['det_knee_v']:.1f} mV)^2); comparator offset "
            f"{1e3 * params['cmp_offset_low_v']:.2f} mV at {params['cmp_cm_low_v']:.3f} V and "
            f"{1e3 * params['cmp_offset_high_v']:.2f} mV at {params['cmp_cm_high_v']:.3f} V, noise {1e6 * params['cmp_noise_v']:.0f} uV rms (.noise estimate)")


def model_point(folder, header_path, netlist_path, carrier_dbm=-25.0, starts=None):
    """Block simulations, parameter file and the model run, in folder."""
    folder = Path(folder)
    params, fit = characterise(folder, header_path, netlist_path, carrier_dbm)
    params_path = folder / "model_params.txt"
    write_params(params_path, params)
    return params, fit, run_model(params_path, folder / "run", starts=starts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Real-number model of the calibration from block simulations.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--carrier-dbm", type=float, default=-25.0)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else build/model)")
    args = parser.parse_args(argv)
    try:
        folder, header_path, netlist_path, corner, temp, vdd = point_files(
            args.dir or ROOT / "build/model", args.corner, args.temp, args.vdd)
        point = f"{corner}, {temp:g} C, {vdd:g} V"
        if not os.environ.get("SIGNOFF_HEADER"):
            point += ", extracted core"
        params, fit, rows = model_point(folder, header_path, netlist_path, args.carrier_dbm)
        print(f"# {point}, {args.carrier_dbm:g} dBm: {fit_summary(params, fit)}")
        for row in rows:
            print(f"# start {row['start']}: final code {row['code']}, best code {row['best']}")
            print(f"s21_db = {row['s21_db']:.4f}")
            print(f"loss_db = {row['loss_db']:.4f}")
            print(f"search_us = {row['search_us']:.4f}")
    except SimulationError as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
