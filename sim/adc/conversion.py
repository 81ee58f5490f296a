# ==============================================================================
# conversion.py  Figures of one whole-converter run
# ==============================================================================
"""Figures of one run of the adc bench, read from its raw file."""

import numpy as np

from measure import MeasureError, crossings

LSB_PER_VREF = 2.0 / 1024          # differential LSB as a share of VREF
MID_CODE     = 511.5               # zero input is the 511/512 transition
TRACK_STABLE = 150e-9              # input must hold this long before the sample opens

TRACES = (["v(rst_n)", "v(done)", "v(cal_done)", "v(xdut.sample)", "v(srcp)", "v(srcn)",
           "i(vdd)", "i(vref)"]
          + [f"v(data{bit})" for bit in range(10)] + [f"v(trim{bit})" for bit in range(6)])


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------
def value_at(time, wave, when):
    return np.interp(when, time, wave)


def bus_value(time, bits, when, level):
    """Unsigned value of a bus (bits[0] the LSB) sampled at the given times."""
    when = np.atleast_1d(when)
    value = np.zeros(when.shape, dtype=int)
    for position, wave in enumerate(bits):
        value += (value_at(time, wave, when) > level).astype(int) << position
    return value


def average(time, wave, start, stop):
    """Time average of wave over [start, stop]."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    w = np.concatenate(([value_at(time, wave, start)], wave[inside], [value_at(time, wave, stop)]))
    return np.trapezoid(w, t) / (stop - start)


# ------------------------------------------------------------------------------
# Converter figures
# ------------------------------------------------------------------------------
def fit_gain(codes, inputs_lsb):
    """Least-squares gain of codes against 511.5 + g x, offset kept; gain and worst error."""
    codes = np.asarray(codes, dtype=float)
    x = np.asarray(inputs_lsb, dtype=float)
    if codes.size != x.size or codes.size < 2:
        raise MeasureError("codes and inputs differ in number or are too few")
    gain = np.dot(x, codes - MID_CODE) / np.dot(x, x)
    error = codes - (MID_CODE + gain * x)
    return gain, float(np.max(np.abs(error))), error


def early_activity(time, done, data_bits, cal_done_at, level):
    """Done strobes and code changes before calibration ends."""
    strobes = crossings(time, done, level)
    count = int(np.sum(strobes < cal_done_at))
    before = time < cal_done_at
    if np.any(before):
        for wave in data_bits:
            digital = wave[before] > level
            count += int(np.count_nonzero(digital[1:] != digital[:-1]))
    return count


def convert_records(time, traces, vdd, vref):
    """All figures of one run, as a dict."""
    level = vdd / 2
    data_bits = [traces[f"v(data{bit})"] for bit in range(10)]
    trim_bits = [traces[f"v(trim{bit})"] for bit in range(6)]
    lsb = LSB_PER_VREF * vref

    release = crossings(time, traces["v(rst_n)"], level)
    if release.size != 1:
        raise MeasureError(f"expected one reset release, found {release.size}")
    cal_rise = crossings(time, traces["v(cal_done)"], level)
    if cal_rise.size != 1:
        raise MeasureError(f"expected one rise of cal_done, found {cal_rise.size}")
    cal_done_at = cal_rise[0]

    strobes = crossings(time, traces["v(done)"], level)
    strobe_falls = crossings(time, traces["v(done)"], level, rising=False)
    strobes = strobes[strobes > cal_done_at]
    strobe_falls = strobe_falls[strobe_falls > cal_done_at]
    if strobes.size == 0:
        raise MeasureError("no done strobe after calibration")
    if strobe_falls.size < strobes.size:
        raise MeasureError("a done strobe did not end within the run")
    middles = 0.5 * (strobes + strobe_falls[: strobes.size])
    codes = bus_value(time, data_bits, middles, level)

    opens = crossings(time, traces["v(xdut.sample)"], level, rising=False)
    opens = opens[opens > cal_done_at]
    differential = traces["v(srcp)"] - traces["v(srcn)"]
    inputs = []
    for strobe in strobes:
        earlier = opens[opens < strobe]
        if earlier.size == 0:
            raise MeasureError(f"done at {strobe:.3e} s has no sample before it")
        instant = earlier[-1]
        window = (time > instant - TRACK_STABLE) & (time < instant)
        held = np.append(differential[window], value_at(time, differential, instant))
        if np.ptp(held) > 0.01 * lsb:
            raise MeasureError(f"input moved during the track before {instant:.3e} s")
        inputs.append(held[-1] / lsb)
    gain, dc_error, _ = fit_gain(codes, inputs)

    period = np.median(np.diff(strobes)) if strobes.size > 1 else None
    if period is None:
        raise MeasureError("one strobe is too few to find the conversion period")
    start, stop = strobes[0], strobes[-1]
    figures = {
        "cal_time_us":   (cal_done_at - release[0]) * 1e6,
        "dc_error_lsb":  dc_error,
        "early_codes":   early_activity(time, traces["v(done)"], data_bits, cal_done_at, level),
        "idd_ua":        -average(time, traces["i(vdd)"], start, stop) * 1e6,
        "iref_ua":       -average(time, traces["i(vref)"], start, stop) * 1e6,
        "trim_code":     int(bus_value(time, trim_bits, cal_done_at + 0.5 * period / 14, level)[0]),
        "gain":          gain,
        "range_v":       vref * 511 / 512 / gain,
        "conversions":   int(strobes.size),
        "rate_msps":     1e-6 / period,
    }
    return figures, codes, np.asarray(inputs)
