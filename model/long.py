# ==============================================================================
# long.py  Long model records from the block figures of a run
# ==============================================================================
"""A noisy 2^16-point ramp and a 2^16-point spectrum for each model run given.

Each argument is a run folder of the model bench, which holds the block
figures of its corner and sample in model.json.
"""

import argparse
import json
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "sim"))

import measure  # noqa: E402
import records  # noqa: E402
from converter import Blocks, calibrate, convert  # noqa: E402

RAMP_POINTS = 2 ** 16
TONE_POINTS = 2 ** 16
TONE_BIN    = 32603          # 497.5 kHz at 1 MS/s, prime
SEED        = 104729


def blocks_from(path):
    stored = json.loads(pathlib.Path(path).read_text())["blocks"]
    return Blocks(vref=stored["vref"],
                  step={side: np.array(value) for side, value in stored["step"].items()},
                  left={side: np.array(value) for side, value in stored["left"].items()},
                  top_capacitance=stored["top_capacitance"], temperature_c=stored["temperature_c"],
                  offset_word32=stored["offset_word32"], trim_step=np.array(stored["trim_step"]),
                  noise_rms=stored["noise_rms"], track_gain_error=stored["track_gain_error"],
                  track_harmonics=np.array(stored["track_harmonics"]).reshape(-1, 2),
                  feedthrough=stored["feedthrough"])


def long_figures(blocks, seed=SEED):
    """Noisy ramp linearity and long-record ENOB of one set of block figures."""
    rng = np.random.default_rng(seed)
    threshold = float(blocks.offset(calibrate(blocks, rng)))
    inputs = np.linspace(-records.RAMP_SPAN, records.RAMP_SPAN, RAMP_POINTS)
    codes = convert(blocks, inputs, threshold, rng=rng)
    dnl, inl = records.linearity(codes)
    tone = records.tone(blocks, threshold, rng, points=TONE_POINTS, signal_bin=TONE_BIN)
    sinad = measure.sinad_db(tone, TONE_BIN)
    return {"ramp_dnl_max_lsb": float(np.max(np.abs(dnl))), "ramp_inl_max_lsb": float(np.max(np.abs(inl))),
            "ramp_missing_codes": records.missing_codes(codes),
            "long_sinad_db": sinad, "long_enob_bits": measure.enob_bits(sinad)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=pathlib.Path, help="model bench run folders")
    arguments = parser.parse_args()
    for run in arguments.runs:
        figures = long_figures(blocks_from(run / "model.json"))
        print(f"# {run}")
        measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
