# ==============================================================================
# tran.py  Failures and reset unknowns of the controller testbench
# ==============================================================================
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

FIGURES = ["failures", "reset_unknowns"]
FAILURE = re.compile(r"^FAIL at ", re.MULTILINE)


def figures(text):
    """The testbench's counts, each printed once and its failures listed."""
    counts = measure.log_figures(text, FIGURES)
    if any(value != int(value) or value < 0 for value in counts.values()):
        raise measure.MeasureError(f"the counts {counts} are not whole numbers")
    listed = len(FAILURE.findall(text))
    if listed != counts["failures"]:
        raise measure.MeasureError(f"the log lists {listed} failures and counts {counts['failures']:g}")
    return {name: int(value) for name, value in counts.items()}


def main(argv=None):
    return measure.post_step("logic", lambda text, _: figures(text), log="logic.log", argv=argv)


if __name__ == "__main__":
    sys.exit(main())
