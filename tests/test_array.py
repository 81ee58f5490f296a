# ==============================================================================
# test_array.py  Bit weights of the array bench
# ==============================================================================
import pytest

from conftest import load_bench

array = load_bench("array")

BITS = range(8, -1, -1)
VREF = 0.9
TOTAL = 1024.5                     # half units on the top plate, parasitic included


def log_of(units):
    """A run log whose steps follow the given half units of every stepped net."""
    return "\n".join(f"step_{net} = {VREF * units[net] / TOTAL:.12e}" for net in array.NETS)


def nominal():
    units = {f"{half}{bit}": 2 ** bit for bit in BITS for half in ("bh", "bl")}
    units["vref"] = 1
    return units


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))


def test_nominal_weights_have_no_error():
    figures = array.figures(log_of(nominal()), None)
    assert figures["bit_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["half_error_units"] == pytest.approx(0, abs=1e-9)
    assert figures["gain"] == pytest.approx(1023 / TOTAL)


def test_a_vref_half_short_of_one_unit():
    # One half unit less on one side's VREF half is half an LSB on that side,
    # and the bit's other half is nominal; renormalising to 1023 units moves
    # both by a quarter unit.
    units = nominal()
    units["bh8"] -= 1
    figures = array.figures(log_of(units), None)
    assert figures["bit_error_lsb"] == pytest.approx(0.25, abs=0.002)
    assert figures["half_error_units"] == pytest.approx(0.75, abs=0.002)


def test_a_missing_step_fails():
    text = "\n".join(line for line in log_of(nominal()).splitlines() if not line.startswith("step_bl0"))
    with pytest.raises(Exception):
        array.figures(text, None)
