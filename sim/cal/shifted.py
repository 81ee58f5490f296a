# ==============================================================================
# shifted.py  Cal deck trim words on dies shifted as in the converter bench
# ==============================================================================
"""Reruns a finished cal run with the preamp's inp device shifted by +10 and
-10 mV, as the converter bench shifts it, and prints the trim word of each.

The argument is a cal run folder of signoff sim (run.sp and cells.spice).
The converter bench's own words for the same shifts are in its log.
"""

import argparse
import importlib.util
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import measure  # noqa: E402

# the converter bench, for the devices that it shifts
_spec = importlib.util.spec_from_file_location("adc_tran", HERE.parent / "adc" / "tran.py")
adc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(adc)

SHIFTS     = (0.010, -0.010)
COMPARATOR = "xdut"


def shifted_deck(text, devices, shift):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        raise measure.MeasureError("run.sp has no control block")
    alters = [line for device in devices
              for line in (f"let shifted = {device} + {shift}", f"alter {device} = $&shifted")]
    lines[starts[0] + 1:starts[0] + 1] = alters
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=pathlib.Path, help="cal run folder")
    arguments = parser.parse_args()
    run = arguments.run.resolve()
    environment = measure.rerun_environment(run)
    devices = [re.sub(r"^@m\.[^.]+\.[^.]+\.", f"@m.{COMPARATOR}.", device)
               for device in adc.offset_devices((run / "cells.spice").read_text())]
    text = (run / "run.sp").read_text()
    for shift in SHIFTS:
        name = f"shifted_{'plus' if shift > 0 else 'minus'}"
        log = measure.run_ngspice(run, name, shifted_deck(text, devices, shift), environment)
        found = measure.log_figures(log, ["trim_code", "offset_pre", "offset_post"])
        print(f"shift {1e3 * shift:+.0f} mV: trim word {found['trim_code']:.0f}, "
              f"offset at word 32 {1e3 * found['offset_pre']:+.3f} mV, "
              f"at the word {1e3 * found['offset_post']:+.3f} mV")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        sys.exit(f"shifted.py: {error}")
