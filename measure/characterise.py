# ----------------------------------------------------------------------------
# characterise.py  channel model parameters from the block runs
# ----------------------------------------------------------------------------
"""Parameters of the channel model from one run of benches/model_blocks.sp.

The run holds two circuits: the channel's blocks converting nine charges
and the test charge at trim 16 (blocks.txt), and the ramp with its
comparator at each of the 32 trim codes (ramps.txt). Every event is found
in the waveforms themselves: the charges from the detector current, the
conversions and ramp runs from RAMP_RUN edges, and the trim code of each
ramp from the trim lines at its edge.
"""

import math

import numpy as np

from measure import enc
from measure.enc import DataError, read_columns

BLOCK_SIGNALS = ("sho", "pdo", "out", "ramp", "comp", "ramprun", "pdhhold", "inj", "tprst", "iq")
RAMP_SIGNALS = ("ramp", "comp", "ramprun", "t4", "t3", "t2", "t1", "t0")
RAMP_LEVELS = np.round(np.arange(0.33, 0.955, 0.01), 3)
CHARGES = 9
CODES = 32
LEAKAGE = 1e-9


# ---------------------------------------------------------------- waveforms
def read_waves(path, signals):
    """Time and every saved signal of a wrdata record, as a dict of arrays."""
    data = read_columns(path, 2 * len(signals))
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.allclose(data[:, column], time, rtol=1e-12, atol=1e-18):
            raise DataError(f"{path}: time column {column} differs")
    if np.any(np.diff(time) < 0):
        raise DataError(f"{path}: time is not rising")
    waves = {"time": time}
    for index, name in enumerate(signals):
        waves[name] = data[:, 2 * index + 1]
    return waves


def read_blocks(path):
    return read_waves(path, BLOCK_SIGNALS)


def read_ramps(path):
    return read_waves(path, RAMP_SIGNALS)


def crossings(time, signal, level, rising):
    """Interpolated times at which signal crosses level in one direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    y0, y1 = signal[index], signal[index + 1]
    return time[index] + (level - y0) * (time[index + 1] - time[index]) / (y1 - y0)


def first_after(times, start, end=math.inf):
    later = times[(times > start) & (times < end)]
    if later.size == 0:
        raise DataError(f"no crossing between {start:.4g} s and {end:.4g} s")
    return float(later[0])


def value_at(waves, name, when):
    return float(np.interp(when, waves["time"], waves[name]))


def pulses(time, current, fraction=0.01):
    """Start times and charges of the separate current pulses."""
    active = np.abs(current) > fraction * np.max(np.abs(current))
    edges = np.diff(active.astype(int))
    starts = np.nonzero(edges == 1)[0]
    ends = np.nonzero(edges == -1)[0] + 1
    if starts.size == 0 or starts.size != ends.size or np.any(ends <= starts):
        raise DataError("the detector current has no clean pulses")
    found = []
    for first, last in zip(starts, ends):
        window = slice(first, last + 1)
        found.append((float(time[first]), enc.integrate(time[window], current[window])))
    return found


# ---------------------------------------------------------------- shaper
def crrc(t, tau, tauf):
    """CR-RC response to a CSA step that decays with tauf, peak not normalised."""
    a, b = 1.0 / tauf, 1.0 / tau
    first = -a / (b - a) ** 2
    second = -b / (a - b)
    return (first * np.exp(-a * t) - first * np.exp(-b * t) + second * t * np.exp(-b * t)) / tau


def shaper_tau(tpeak, tauf):
    """Shaper time constant whose CR-RC response with tauf peaks at tpeak."""
    def peak_time(tau):
        t = np.linspace(0.0, 6.0 * tau, 6001)
        return t[np.argmax(crrc(t, tau, tauf))]
    low, high = 0.2 * tpeak, 2.0 * tpeak
    if not (peak_time(low) < tpeak < peak_time(high)):
        raise DataError(f"no shaper time constant peaks at {tpeak:.3g} s")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if peak_time(middle) < tpeak:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ---------------------------------------------------------------- figures
def characterise(waves, ramps, noise=None):
    """Model parameters: scalars and tables, as a dict."""
    time = waves["time"]
    half = 0.5 * np.max(waves["ramprun"])
    charges = pulses(time, waves["iq"])
    if len(charges) != CHARGES:
        raise DataError(f"{len(charges)} detector charges, {CHARGES} expected")
    runs = crossings(time, waves["ramprun"], half, True)
    comp_fall = crossings(time, waves["comp"], half, False)
    comp_rise = crossings(time, waves["comp"], half, True)
    inject_time = first_after(crossings(time, waves["inj"], half, True), 0.0)
    params = {}

    # conversions at trim 16: nine charges, then the test charge
    events = [start for start, _ in charges] + [inject_time]
    converted = []
    for number, start in enumerate(events):
        run = first_after(runs, start, start + 3e-6)
        if value_at(waves, "pdhhold", run + 10e-9) < half:
            raise DataError(f"conversion {number}: PDH_HOLD is low while the ramp runs")
        sho_base = value_at(waves, "sho", start - 10e-9)
        pdo_base = value_at(waves, "pdo", start - 10e-9)
        window = (time > start) & (time < run)
        peak_time, peak = vertex(time, waves["sho"], np.argmax(np.where(window, waves["sho"], -np.inf)))
        rise = first_after(comp_rise, start, run)
        converted.append({
            "start": start,
            "sho_base": sho_base,
            "pdo_base": pdo_base,
            "sho_mv": (peak - sho_base) * 1e3,
            "tpeak": peak_time - start,
            "held": value_at(waves, "pdo", run - 10e-9),
            "trigger_mv": (value_at(waves, "sho", rise) - sho_base) * 1e3,
            "trigger_s": rise - start,
            "conversion": first_after(comp_fall, run) - run,
        })
    detector, injected = converted[:CHARGES], converted[CHARGES]
    charge_fc = np.array([charge for _, charge in charges]) * 1e15
    sho_mv = np.array([item["sho_mv"] for item in detector])
    held = np.array([item["held"] for item in detector])
    pdo_base = np.array([item["pdo_base"] for item in detector])
    if np.any(np.diff(sho_mv) <= 0) or np.any(np.diff(held) <= 0):
        raise DataError("the front-end curve is not rising with charge")
    params["charge_fc"] = charge_fc
    params["sho_mv"] = sho_mv
    params["hold_error_mv"] = (held - pdo_base) * 1e3 - sho_mv
    params["sho_base_v"] = float(np.mean([item["sho_base"] for item in detector]))
    params["pdo_base_v"] = float(np.mean(pdo_base))

    # injected charge, read on the front-end curve through its SHO peak
    if not sho_mv[0] <= injected["sho_mv"] <= sho_mv[-1]:
        raise DataError(f"test charge peak {injected['sho_mv']:.1f} mV lies outside the curve")
    params["inject_fc"] = float(np.interp(injected["sho_mv"], sho_mv, charge_fc))

    # trigger: the least SHO rise at which COMP rose, and the delay of the
    # largest charge beyond its crossing of that level
    params["trigger_mv"] = float(min(item["trigger_mv"] for item in detector))
    largest = detector[-1]
    span = (time > largest["start"]) & (time < largest["start"] + largest["trigger_s"])
    level = params["sho_base_v"] + params["trigger_mv"] * 1e-3
    reach = first_after(crossings(time[span], waves["sho"][span], level, True), largest["start"])
    params["trigger_delay_ns"] = (largest["start"] + largest["trigger_s"] - reach) * 1e9

    # ramp voltage against time from RAMP_RUN, one table row for each code
    rtime = ramps["time"]
    ramp_runs = crossings(rtime, ramps["ramprun"], half, True)
    if len(ramp_runs) != CODES:
        raise DataError(f"{len(ramp_runs)} ramp runs, {CODES} expected")
    table = np.full((CODES, RAMP_LEVELS.size), -1.0)
    start_level = np.zeros(CODES)
    seen = set()
    for run in ramp_runs:
        code = trim_code(ramps, run, half)
        if code in seen:
            raise DataError(f"trim code {code} ran twice")
        seen.add(code)
        start_level[code] = value_at(ramps, "ramp", run - 10e-9)
        stop = first_after(crossings(rtime, ramps["ramprun"], half, False), run)
        span = (rtime >= run) & (rtime <= stop)
        for index, level in enumerate(RAMP_LEVELS):
            if level <= start_level[code]:
                table[code, index] = 0.0
                continue
            found = crossings(rtime[span], ramps["ramp"][span], level, True)
            if found.size:
                table[code, index] = (found[0] - run) * 1e9
    params["ramp_level_v"] = RAMP_LEVELS
    params["ramp_start_v"] = start_level
    params["ramp_time_ns"] = table
    params["vthr_v"] = value_at(ramps, "ramp", ramp_runs[0] - 0.4e-6)

    # comparator delay against level: conversion time beyond the trim-16 ramp
    ramp16 = table[16]
    valid = ramp16 >= 0
    crossing16 = np.interp(held, RAMP_LEVELS[valid], ramp16[valid])
    params["delay_level_v"] = held
    params["delay_ns"] = np.array([item["conversion"] for item in detector]) * 1e9 - crossing16

    # shaping, from the 4 fC charge, and the CSA tail of the 0.5 fC charge
    params["tpeak_ns"] = detector[4]["tpeak"] * 1e9
    params["tauf_us"] = decay_constant(waves, detector[0]["start"])
    params["shaper_tau_ns"] = shaper_tau(params["tpeak_ns"] * 1e-9, params["tauf_us"] * 1e-6) * 1e9
    params["undershoot_pct"] = undershoot(waves, detector[-1])

    # noise
    if noise is not None:
        frequency, onoise, inoise = noise
        first = detector[0]["start"]
        span = (time > first - 1e-6) & (time < first + 5e-6)
        peak, _ = enc.peak_per_electron(time[span], waves["sho"][span], waves["iq"][span], first - 1e-9)
        total, circuit, shot = enc.enc_electrons(frequency, onoise, inoise, LEAKAGE, peak)
        params["enc_e"] = total
        params["noise_mv"] = total * peak * 1e3
    return params


def vertex(time, signal, index):
    """Time and value of a sampled maximum, refined by a parabola through
    the sample and its neighbours."""
    if index <= 0 or index >= signal.size - 1:
        return float(time[index]), float(signal[index])
    t = time[index - 1:index + 2]
    y = signal[index - 1:index + 2]
    a, b, c = np.polyfit(t - t[1], y, 2)
    if a >= 0:
        return float(time[index]), float(signal[index])
    shift = min(max(-b / (2 * a), t[0] - t[1]), t[2] - t[1])
    return float(t[1] + shift), float(c + b * shift + a * shift ** 2)


def trim_code(waves, when, half):
    code = 0
    for name in ("t4", "t3", "t2", "t1", "t0"):
        code = 2 * code + (value_at(waves, name, when) > half)
    return code


def decay_constant(waves, start):
    """CSA decay constant in us: time for OUT to fall by e from 1.5 us on."""
    time, out = waves["time"], waves["out"]
    base = value_at(waves, "out", start - 10e-9)
    first = value_at(waves, "out", start + 1.5e-6)
    deviation = base - first
    if deviation <= 0:
        raise DataError("OUT does not step down after the charge")
    level = base - deviation / math.e
    span = (time > start + 1.5e-6) & (time < start + 14e-6)
    reach = first_after(crossings(time[span], out[span], level, True), start + 1.5e-6)
    return (reach - start - 1.5e-6) * 1e6


def undershoot(waves, item):
    """Deepest SHO dip below baseline after the peak, in % of the peak."""
    time = waves["time"]
    span = (time > item["start"] + 2 * item["tpeak"]) & (time < item["start"] + 12e-6)
    dip = item["sho_base"] - float(np.min(waves["sho"][span]))
    return 100.0 * dip / (item["sho_mv"] * 1e-3)


# ---------------------------------------------------------------- parameter file
def write_params(params, path):
    """One 'name index value' line for each number, in the model's units."""
    with open(path, "w") as handle:
        handle.write("// generated by measure/characterise.py from the block runs\n")
        for name, value in params.items():
            values = np.atleast_1d(np.asarray(value, dtype=float)).ravel()
            if not np.all(np.isfinite(values)):
                raise DataError(f"parameter {name} is not finite")
            for index, number in enumerate(values):
                handle.write(f"{name} {index} {number:.9g}\n")
