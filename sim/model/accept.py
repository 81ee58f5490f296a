# ==============================================================================
# accept.py  Model bench thresholds against a fine-step reference
# ==============================================================================
"""Reruns the offset deck of each model run with the cal bench's method at a
10 ps step and prints both sets of thresholds side by side, in LSB.

Each argument is a run folder of the model bench. The reference is the run's
own offset.sp, so it holds the same circuit, seed and corner, and reads the
same die. Its measures are those of offset.meas with every stop removed, KLU
off, the step capped at 10 ps and each bracket closed to a few microvolts.
"""

import argparse
import concurrent.futures
import importlib.util
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import measure  # noqa: E402

# the model bench, whose offset log both runs print
_spec = importlib.util.spec_from_file_location("model_tran", HERE / "tran.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

WORDS      = (32, *bench.TRIAL_WORDS, 0)
FULL_SCALE = 1.8             # differential, V
LSB        = FULL_SCALE / 1024
BOUND_LSB  = 0.05
TMAX       = "10e-12"
MORE_STEPS = 3               # each bracket closed eight times further


def reference_measures(text):
    """offset.meas made into the reference: no stops, no KLU, 10 ps, finer brackets."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["stop", "when"] or words[:2] == [".options", "klu"]:
            continue
        lines.append(line)
    text = "\n".join(lines) + "\n"
    replacements = [
        (r"^let tmax\s*=.*$", f"let tmax      = {TMAX}"),
        (r"^(compose trial_steps\s+values)(.*)$",
         lambda match: match.group(1) + " " + " ".join(str(int(step) + MORE_STEPS)
                                                       for step in match.group(2).split())),
        (r"^let residual_steps = (\d+)$",
         lambda match: f"let residual_steps = {int(match.group(1)) + MORE_STEPS}"),
    ]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
        if count != 1:
            raise measure.MeasureError(f"offset.meas has no line matching {pattern}")
    return text


def reference_run(folder):
    """Writes and runs reference.sp beside the run's offset.sp; returns the log's text."""
    folder = pathlib.Path(folder)
    deck = (folder / "offset.sp").read_text()
    meas = f".include {HERE / 'offset.meas'}"
    if meas not in deck:
        raise measure.MeasureError(f"{folder}/offset.sp does not include {HERE / 'offset.meas'}")
    (folder / "reference.meas").write_text(reference_measures((HERE / "offset.meas").read_text()))
    deck = deck.replace(meas, f".include {folder / 'reference.meas'}")
    return measure.run_ngspice(folder, "reference", deck, measure.rerun_environment(folder))


def thresholds(text):
    found, _ = bench.offset_figures(text)
    names = [f"offset_w{word}" for word in WORDS] + ["trim_code", "offset_trimmed"]
    return {name: found[name] for name in names}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", type=pathlib.Path, help="model run folders")
    parser.add_argument("-j", type=int, default=1, help="reference runs side by side")
    arguments = parser.parse_args()

    with concurrent.futures.ThreadPoolExecutor(arguments.j) as pool:
        logs = list(pool.map(reference_run, arguments.runs))

    worst = 0.0
    print(f"{'run':<28} {'figure':<15} {'bench':>10} {'reference':>10} {'LSB':>7}")
    for run, reference_log in zip(arguments.runs, logs):
        bench = thresholds((run / "offset.log").read_text(errors="replace"))
        reference = thresholds(reference_log)
        for name in bench:
            if name == "trim_code":
                print(f"{run.name:<28} {name:<15} {bench[name]:>10.0f} {reference[name]:>10.0f}")
                continue
            error = (bench[name] - reference[name]) / LSB
            worst = max(worst, abs(error))
            print(f"{run.name:<28} {name:<15} {1e3 * bench[name]:>9.4f}m {1e3 * reference[name]:>9.4f}m "
                  f"{error:>7.3f}")
    print(f"worst_lsb = {worst:.4f}")
    print(f"bound_lsb = {BOUND_LSB}")
    return 0 if worst <= BOUND_LSB else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        sys.exit(f"accept.py: {error}")
