# ==============================================================================
# tran.py  Bit weights of the array bench
# ==============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

BITS = range(8, -1, -1)
NETS = [f"bh{bit}" for bit in BITS] + [f"bl{bit}" for bit in BITS] + ["vref"]
SWITCHED = 1023     # half units on the stepped nets, the vss termination left out


def figures(text, _):
    """Largest bit-weight error (LSB) and the top plate's attenuation."""
    steps = measure.log_figures(text, [f"step_{net}" for net in NETS])
    total = sum(steps.values())
    weight = {net: SWITCHED * steps[f"step_{net}"] / total for net in NETS}

    # A decision moves the VREF half of a bit on one side and its ground half
    # on the other, half an LSB for every half unit.
    errors = [0.5 * (weight[f"bh{bit}"] + weight[f"bl{bit}"]) - 2 ** bit for bit in BITS]
    halves = [weight[f"{half}{bit}"] - 2 ** bit for bit in BITS for half in ("bh", "bl")]
    return {"bit_error_lsb": max(abs(error) for error in errors),
            "half_error_units": max(abs(error) for error in halves),
            "gain": total / measure.corner_value("vref")}


def main(argv=None):
    return measure.post_step("array", figures, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
