# ==============================================================================
# tran.py  Wrong, late and slowest decisions of the sequence bench
# ==============================================================================
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

SLOT_LINE = re.compile(r"^slot (\d+) expect ([01]) decision ([01]) late ([01])\s*$", re.MULTILINE)
SLOT_LIST = re.compile(r"^compose slot\s+values\s+([\d ]+)$", re.MULTILINE)


def deck_slots(deck):
    """Comparing slots that the run's deck measures, in order."""
    found = SLOT_LIST.findall(deck)
    if len(found) != 1:
        raise measure.MeasureError(f"the deck lists its comparing slots {len(found)} times, not once")
    return [int(word) for word in found[0].split()]


def figures(text, slots):
    """Threshold (LSB), decisions, wrong and late ones, and the slowest delay (ns)."""
    rows = [tuple(map(int, row)) for row in SLOT_LINE.findall(text)]
    delays = measure.log_series(text, "delay")
    if [row[0] for row in rows] != slots:
        raise measure.MeasureError(f"the log reports {len(rows)} slots, not the deck's {len(slots)}")
    if len(delays) != len(rows):
        raise measure.MeasureError(f"the log times {len(delays)} of {len(rows)} decisions")
    printed = measure.log_figures(text, ["threshold", "lsb"])
    return {
        "threshold_lsb": printed["threshold"] / printed["lsb"],
        "decisions":     len(rows),
        "wrong":         sum(decision != expect for _, expect, decision, _ in rows),
        "undecided":     sum(late for *_, late in rows),
        "slowest_ns":    1e9 * max(delays),
    }


def main(argv=None):
    def compute(text, arguments):
        return figures(text, deck_slots(arguments.deck.read_text()))

    return measure.post_step("sequence", compute, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
