# ==============================================================================
# adc_records.py  Synthetic adc bench records with known figures
# ==============================================================================
"""Writes an ngspice deck whose sources draw the traces that the adc bench saves."""

VDD   = 1.8
VREF  = 0.9
LSB   = 2 * VREF / 1024
EDGE  = 1e-9

# Three conversions of an ideal converter, inputs at code centres
INPUTS_LSB = [-399.5, 0.5, 400.5]
CODES      = [112, 512, 912]


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.12g} {v:.12g}" for t, v in points) + ")"


def _steps(start, changes):
    """PWL points for a level that starts at start and steps at the given (time, value) pairs."""
    points = [(0.0, start)]
    level = start
    for when, value in changes:
        points += [(when, level), (when + EDGE, value)]
        level = value
    return points


def deck(raw_name, early=False):
    """Deck text; with early, one strobe and one code pulse come before cal_done."""
    high = VDD
    done_changes, data_changes = [], {bit: [] for bit in range(10)}
    if early:
        done_changes += [(500e-9, high), (570e-9, 0.0)]
        data_changes[0] += [(500e-9, high), (600e-9, 0.0)]
    previous = 0
    for index, code in enumerate(CODES):
        strobe = 1900e-9 + 1000e-9 * index
        done_changes += [(strobe, high), (strobe + 70e-9, 0.0)]
        for bit in range(10):
            now, before = (code >> bit) & 1, (previous >> bit) & 1
            if now != before:
                data_changes[bit].append((strobe - 2e-9, high * now))
        previous = code

    sample_changes, input_changes = [], []
    for index, x in enumerate(INPUTS_LSB):
        start = 1000e-9 + 1000e-9 * index
        sample_changes += [(start, high), (start + 200e-9, 0.0)]
        if index:
            input_changes.append((start - 50e-9, x * LSB))
    trim_word_trial, trim_word = 21, 37

    lines = [
        "* synthetic adc bench records",
        ".subckt records ground",
        "vsample sample ground " + _pwl(_steps(0.0, sample_changes)),
        ".ends records",
        "xdut 0 records",
        f"vdd vdd 0 {VDD}",
        "rdd vdd 0 18k",
        f"vref vref 0 {VREF}",
        "rref vref 0 450k",
        "vrst rst_n 0 " + _pwl(_steps(0.0, [(100e-9, high)])),
        "vcal cal_done 0 " + _pwl(_steps(0.0, [(1000e-9, high)])),
        "vdone done 0 " + _pwl(_steps(0.0, done_changes)),
        "vinp srcp 0 " + _pwl(_steps(0.9 + INPUTS_LSB[0] * LSB / 2,
                                     [(t, 0.9 + v / 2) for t, v in input_changes])),
        "vinn srcn 0 " + _pwl(_steps(0.9 - INPUTS_LSB[0] * LSB / 2,
                                     [(t, 0.9 - v / 2) for t, v in input_changes])),
    ]
    for bit in range(10):
        lines.append(f"vdata{bit} data{bit} 0 " + _pwl(_steps(0.0, data_changes[bit])))
    for bit in range(6):
        trial, final = (trim_word_trial >> bit) & 1, (trim_word >> bit) & 1
        changes = [(990e-9, high * final)] if trial != final else []
        lines.append(f"vtrim{bit} trim{bit} 0 " + _pwl(_steps(high * trial, changes)))
    lines += [
        ".tran 1n 4200n",
        ".control",
        "run",
        f"write {raw_name}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
