# ==============================================================================
# tran.py  Resolution time and threshold of the resolve bench
# ==============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

DECISIONS = 6                      # periods 2 to 7


def main(argv=None):
    return measure.post_step("resolve", lambda text, _: measure.decision_figures(text, DECISIONS), argv=argv)


if __name__ == "__main__":
    sys.exit(main())
