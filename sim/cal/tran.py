# ==============================================================================
# tran.py  Offsets, trim steps and resolution of the cal benches
# ==============================================================================
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

WORDS    = 64
MAY_FAIL = ["tset", "tout"]        # resolution measures that an undecided latch fails


# ------------------------------------------------------------------------------
# Trim search (tran.spi)
# ------------------------------------------------------------------------------
def search_figures(text, vref):
    """Offsets before and after trim (LSB), the slower resolution time (ns), and
    the undecided comparisons and slowest decision (ns) of the search."""
    printed = measure.log_figures(measure.without_failed_measures(text, MAY_FAIL),
                                  ["offset_pre", "offset_post", "delay_above", "delay_below", "decide_max",
                                   "undecided"])
    lsb = 2 * vref / 1024
    return {
        "offset_pretrim_lsb": printed["offset_pre"] / lsb,
        "offset_lsb":         printed["offset_post"] / lsb,
        "resolve_ns":         1e9 * max(printed["delay_above"], printed["delay_below"]),
        "undecided":          printed["undecided"],
        "decision_ns":        1e9 * printed["decide_max"],
    }


# ------------------------------------------------------------------------------
# Trim sweep (sweep.spi)
# ------------------------------------------------------------------------------
def sweep_figures(text):
    """Trim range, largest, smallest and mean step (mV) from the offset of every word."""
    offsets = np.array(measure.log_series(text, "word_offset"))
    if offsets.size != WORDS:
        raise measure.MeasureError(f"the log holds {offsets.size} word offsets, not {WORDS}")
    steps = 1e3 * (offsets[1:] - offsets[:-1])
    return {
        "range_mv":     min(-1e3 * offsets[0], 1e3 * offsets[-1]),
        "step_max_mv":  float(np.max(steps)),
        "step_min_mv":  float(np.min(steps)),
        "step_mean_mv": 1e3 * (offsets[-1] - offsets[0]) / (WORDS - 1),
    }


def main(argv=None):
    def compute(text, arguments):
        if arguments.sweep:
            return sweep_figures(text)
        return search_figures(text, measure.corner_value("vref"))

    sweep = (("--sweep",), {"action": "store_true", "help": "the log of sweep.spi"})
    return measure.post_step("cal", compute, options=[sweep], argv=argv)


if __name__ == "__main__":
    sys.exit(main())
