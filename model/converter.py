# ==============================================================================
# converter.py  Behavioural model of the PAMSAC converter
# ==============================================================================
"""Charge redistribution, comparator and calibration of one PAMSAC sample.

Every voltage is differential or per top plate in volts. A Blocks record holds
what the block runs of one corner and mismatch sample measured; the functions
below convert with it.
"""

from dataclasses import dataclass, field

import numpy as np

BITS         = 10
SWITCHED     = 9                  # bits 8 to 0 move bottom plates
TRIM_BITS    = 6
TRIM_RESET   = 32
VOTES        = 5
BOLTZMANN    = 1.380649e-23
RANGE_BITS   = (6, 5, 2)          # VREF halves that sample the input


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------
@dataclass
class Blocks:
    """Figures of the block runs at one corner and sample.

    step[side][bit, half] is the settled top-plate step in volts when that
    half's bottom plate swings by VREF (half 0 the VREF half, 1 the ground
    half); left[side][bit, half] is the share of it still missing when the
    next comparison fires.
    """
    vref:           float
    step:           dict
    left:           dict
    top_capacitance: dict
    temperature_c:  float
    offset_word32:  float             # comparator threshold at word 32, top-plate referred
    trim_step:      np.ndarray        # threshold change of each trim bit, bit 0 first
    noise_rms:      float             # comparator input noise, estimate from .noise
    track_gain_error: float = 0.0     # sampled tone gain against the static gain
    track_harmonics: np.ndarray = field(default_factory=lambda: np.zeros((0, 2)))
    # track_harmonics[h - 2] = (cos, sin) amplitudes in volts of harmonic h of
    # the tone's phase at the sampling instant, input-referred
    feedthrough:    float = 0.0       # share of the input's change after the sample held on the top plate

    def range_share(self, side):
        """Share of the top plate that the range halves hold."""
        return sum(self.step[side][bit, 0] for bit in RANGE_BITS) / self.vref

    def offset(self, word):
        """Comparator threshold at a trim word, from the steps about word 32."""
        word = np.asarray(word)
        threshold = np.full(word.shape, self.offset_word32, dtype=float)
        for bit in range(TRIM_BITS):
            set_now = (word >> bit) & 1
            set_reset = (TRIM_RESET >> bit) & 1
            threshold = threshold + (set_now - set_reset) * self.trim_step[bit]
        return threshold

    def lsb(self):
        return 2 * self.vref / 2 ** BITS


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------
def calibrate(blocks, rng, noisy=True):
    """Trim word of the controller's search: each bit kept on three of five votes.

    The inputs are shorted at VREF, so a comparison says the plus side is
    higher when the threshold at the trial word lies below zero.
    """
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        word = code + (1 << bit)
        noise = rng.normal(0.0, blocks.noise_rms, VOTES) if noisy else np.zeros(VOTES)
        votes = np.count_nonzero(0.0 + noise > blocks.offset(word))
        if votes > VOTES // 2:
            code = word
    return code


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
def sampled_error(blocks, phase):
    """Sampled error of the track, in volts at the input, at the tone's phase."""
    error = np.zeros_like(phase, dtype=float)
    for index, (cosine, sine) in enumerate(blocks.track_harmonics):
        harmonic = index + 2
        error += cosine * np.cos(harmonic * phase) + sine * np.sin(harmonic * phase)
    return error


def convert(blocks, inputs, threshold, rng=None, phase=None, vcm=0.9, moved=None):
    """Codes of differential inputs (V); noise when rng is given, track error when phase is.

    Each side samples its input on the whole top plate. The range halves then
    return from the input to VREF, and each decision moves one VREF half down
    on the side found higher and one ground half up on the other. moved[k],
    when given, is the differential input's change from the sample to
    decision k (the MSB's first); the open switch couples its feedthrough
    share of it onto the held plates.
    """
    inputs = np.asarray(inputs, dtype=float)
    if phase is not None:
        inputs = inputs * (1 + blocks.track_gain_error) + sampled_error(blocks, phase)
    plus, minus = vcm + inputs / 2, vcm - inputs / 2

    top = {"p": plus.copy(), "n": minus.copy()}
    if rng is not None:
        for side in top:
            sigma = np.sqrt(BOLTZMANN * (blocks.temperature_c + 273.15) / blocks.top_capacitance[side])
            top[side] += rng.normal(0.0, sigma, inputs.shape)
    top["p"] += (blocks.vref - plus) * blocks.range_share("p")
    top["n"] += (blocks.vref - minus) * blocks.range_share("n")

    def decide(late, decision):
        difference = top["p"] - top["n"] - late
        if moved is not None:
            difference = difference + blocks.feedthrough * moved[decision]
        if rng is not None:
            difference = difference + rng.normal(0.0, blocks.noise_rms, inputs.shape)
        return difference > threshold

    code = np.zeros(inputs.shape, dtype=int)
    higher = decide(0.0, 0)
    code |= higher.astype(int) << (BITS - 1)
    for bit in reversed(range(SWITCHED)):
        step_p = np.where(higher, -blocks.step["p"][bit, 0], blocks.step["p"][bit, 1])
        step_n = np.where(higher, blocks.step["n"][bit, 1], -blocks.step["n"][bit, 0])
        left_p = np.where(higher, blocks.left["p"][bit, 0], blocks.left["p"][bit, 1])
        left_n = np.where(higher, blocks.left["n"][bit, 1], blocks.left["n"][bit, 0])
        top["p"] += step_p
        top["n"] += step_n
        higher = decide(left_p * step_p - left_n * step_n, BITS - 1 - bit)
        code |= higher.astype(int) << bit
    return code
