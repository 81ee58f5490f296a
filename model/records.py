# ==============================================================================
# records.py  Ramp and tone records of the converter model
# ==============================================================================
"""Static transfer, DNL and INL, and the full-scale tone of one model sample."""

import numpy as np

from converter import BITS, convert

CODES         = 2 ** BITS
TONE_POINTS   = 4096
TONE_BIN      = 2039                 # 497.8 kHz at 1 MS/s
TONE_VPP      = 1.8                  # differential, the specification's full scale
SAMPLE_RATE   = 1e6
CLOCK         = 14e6
RAMP_POINTS   = 2 ** 20
RAMP_SPAN     = 1.05                 # volts either side, past the full scale


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------
def ramp(blocks, threshold, points=RAMP_POINTS, span=RAMP_SPAN):
    """Inputs and noise-free codes of a slow ramp over the whole range."""
    inputs = np.linspace(-span, span, points)
    return inputs, convert(blocks, inputs, threshold)


def falling_codes(codes):
    """Code decreases along a rising ramp."""
    return int(np.count_nonzero(np.diff(codes) < 0))


def linearity(codes):
    """DNL and INL in LSB of codes 1 to 1022 from the code density of a uniform ramp.

    The end codes collect the over-range and are left out; INL is taken
    against the straight line through its own ends.
    """
    counts = np.bincount(codes, minlength=CODES)[1:CODES - 1].astype(float)
    if counts.sum() == 0:
        raise ValueError("the ramp never leaves the end codes")
    dnl = counts / counts.mean() - 1
    edges = np.concatenate(([0.0], np.cumsum(dnl)))
    inl = edges - np.linspace(edges[0], edges[-1], edges.size)
    return dnl, inl[1:]


def missing_codes(codes):
    counts = np.bincount(codes, minlength=CODES)[1:CODES - 1]
    return int(np.count_nonzero(counts == 0))


# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------
def decision_delays():
    """Time from the sample to each decision: the MSB at the falling edge after it, then one a cycle."""
    return (np.arange(BITS) + 0.5) / CLOCK


def tone(blocks, threshold, rng, points=TONE_POINTS, signal_bin=TONE_BIN, vpp=TONE_VPP, start_phase=0.1):
    """Codes of a coherent full-scale tone, with noise, the track's sampled error and the feedthrough."""
    phase = 2 * np.pi * signal_bin * np.arange(points) / points + start_phase
    inputs = vpp / 2 * np.sin(phase)
    frequency = signal_bin / points * SAMPLE_RATE
    later = phase[None, :] + 2 * np.pi * frequency * decision_delays()[:, None]
    moved = vpp / 2 * np.sin(later) - inputs[None, :]
    return convert(blocks, inputs, threshold, rng=rng, phase=np.mod(phase, 2 * np.pi), moved=moved)
