# ==============================================================================
# tran.py  Bit-8 settling error of the settle bench
# ==============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import measure  # noqa: E402


def figures(text, vref):
    """Residual at 25 ns (LSB) and the settled step (mV)."""
    printed = measure.log_figures(text, ["settle_error", "settle_step"])
    lsb = 2 * vref / 1024
    return {"error_lsb": printed["settle_error"] / lsb, "step_mv": 1000 * printed["settle_step"]}


def main(argv=None):
    return measure.post_step("settle", lambda text, _: figures(text, measure.corner_value("vref")), argv=argv)


if __name__ == "__main__":
    sys.exit(main())
