#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bist_bench.py    sequencer on the model and its reset, Icarus
# ---------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT        = pathlib.Path(__file__).resolve().parent.parent
SEQUENCER   = ROOT / "rtl" / "abecam_bist.sv"
MODEL       = ROOT / "model" / "abecam_model.sv"
BENCH       = ROOT / "benches" / "bist_tb.sv"
RESET_BENCH = ROOT / "benches" / "bist_reset_tb.sv"
STUCK_PATCH = ROOT / "tests" / "cases" / "model_stuck_word.patch"
DEAD_PATCH  = ROOT / "tests" / "cases" / "model_dead_array.patch"

# word 12 hits in the first checkerboard search, word 5 in the second
STUCK_WORDS = (5, 12)

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Output of a run
# ---------------------------------------------------------------------------

def read_figures(text, required):
    """Counts printed as 'name = N', each once; every required name must be there."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        name, value = found.groups()
        if name in figures:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value}")
        figures[name] = int(value)
    for name in required:
        if name not in figures:
            raise BenchError(f"{name} is missing from the output")
    return figures


def total_failures(nominal, planted):
    """Failures of the clean run, plus one for each planted fault not caught."""
    return nominal + sum(1 for failures in planted.values() if failures > 0)


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def run(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from error
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {folder / log_name}")
    return result.stdout


def simulate(folder, top, sources, defines=(), plusargs=()):
    folder.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not pathlib.Path(source).is_file():
            raise BenchError(f"{source} is missing")
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", "sim.vvp"]
    compile_command += [f"-D{define}" for define in defines]
    compile_command += [str(source) for source in sources]
    run(compile_command, folder, "compile.log")
    return run(["vvp", "-n", "sim.vvp", *plusargs], folder, "run.log")


def patched_model(folder, model, patch):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "abecam_model.sv"
    run(["patch", "--batch", "--quiet", "--fuzz=0", "-o", str(target), str(model), str(patch)],
        folder, "patch.log")
    return target


def run_sequence(folder, model, stuck_mask=0, defines=()):
    output = simulate(folder, "bist_tb", [SEQUENCER, model, BENCH], defines,
                      [f"+stuck_words={stuck_mask:04x}"])
    figures = read_figures(output, ["failures"])
    if stuck_mask == 0 and figures["failures"] == 0:
        for name in ("sequence_cycles", "cb_done_cycle"):
            if name not in figures:
                raise BenchError(f"{name} is missing from a passing run")
    return figures


def run_reset(folder, sequencer=SEQUENCER):
    output = simulate(folder, "bist_reset_tb", [sequencer, RESET_BENCH])
    return read_figures(output, ["reset_unknowns"])["reset_unknowns"]


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def bench(folder):
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing")
    model = folder / "abecam_model.sv"
    shutil.copyfile(MODEL, model)

    nominal = run_sequence(folder / "clean", model)

    planted = {}
    for word in STUCK_WORDS:
        case = folder / f"stuck_word_{word}"
        stuck = patched_model(case, model, STUCK_PATCH)
        figures = run_sequence(case, stuck, 1 << word, [f"STUCK_WORD={word}"])
        planted[f"word {word} stuck at 0"] = figures["failures"]
    dead = patched_model(folder / "dead_array", model, DEAD_PATCH)
    planted["dead array"] = run_sequence(folder / "dead_array", dead, 0xffff)["failures"]

    unknowns = run_reset(folder / "reset")

    print(f"clean model: {nominal['failures']} failures", file=sys.stderr)
    for name, failures in planted.items():
        verdict = "caught" if failures == 0 else f"not caught as required, {failures} failures"
        print(f"{name}: {verdict}", file=sys.stderr)

    print(f"failures = {total_failures(nominal['failures'], planted)}")
    print(f"reset_unknowns = {unknowns}")
    for name in ("sequence_cycles", "cb_done_cycle"):
        if name in nominal:
            print(f"{name} = {nominal[name]}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bist_bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        bench(pathlib.Path(folder).resolve())
    except (OSError, BenchError) as error:
        print(f"bist_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
