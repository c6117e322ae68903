#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py    model parameters from block runs, model against transistors
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from abecam import plan  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
HIERARCHY = re.compile(r"\b(x\w+)\.(x\w+(?:\.\w+)+)\b", re.IGNORECASE)

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------


class BenchError(RuntimeError):
    pass


def parse_figures(text, names):
    """Values of the named 'name = number' lines; every name must be there, finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable value in: {line.strip()}") from None
            if not math.isfinite(value):
                raise BenchError(f"value not finite in: {line.strip()}")
            found[match.group(1).lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing figures: " + ", ".join(missing))
    return found


def word_charges(runs, c_m2_ff, vdd):
    """Model charges of one word, fC, from the five cycles of the word run.

    miss: segment 1 misses after a miss; segment2_miss: segment 1 matches
    and the far-end bit misses; hit_first and hit_again: hits after a miss
    and after a hit. M2 swings the full supply in a segment-2 miss, so its
    charge is taken from the measured capacitance. The latch is transparent
    while PRE is high and HIT is low until ML falls, so a MATCH that was high
    falls and rises again in a repeated hit; Q_LATCH is that extra charge.
    """
    q_word = runs["miss"]
    q_chain = runs["segment2_miss"] - q_word - c_m2_ff * vdd
    q_ml = runs["hit_first"] - q_word - q_chain
    q_latch = runs["hit_again"] - runs["hit_first"]
    return {"Q_WORD": q_word, "Q_CHAIN": q_chain, "Q_ML": q_ml, "Q_LATCH": q_latch}


def error_pct(model, reference):
    if reference <= 0:
        raise BenchError(f"reference {reference} is not positive")
    return abs(model - reference) / reference * 100.0


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------


def extracted(netlist_text):
    return "extracted by" in netlist_text.lower()


def flatten_names(text):
    """Magic names a net inside the drawn pair a_b_c, not a.b.c."""
    return HIERARCHY.sub(lambda m: f"{m.group(1)}.{m.group(2).replace('.', '_')}", text)


def assemble(deck, header, netlist, flat, params=None):
    """The deck body under the corner, the cells and the pin subcircuit."""
    lines = Path(deck).read_text().splitlines()
    title, body = lines[0], lines[1:]
    kept = []
    for line in body:
        lowered = line.strip().lower()
        if lowered.startswith(".include") or re.match(r"\.param\s+vdd\s*=", lowered):
            continue
        kept.append(line)
    text = "\n".join(kept)
    for name, value in (params or {}).items():
        pattern = re.compile(rf"\b{name}=\S+")
        if not pattern.search(text):
            raise BenchError(f"{deck} has no parameter {name}")
        text = pattern.sub(f"{name}={value:.6g}", text, count=1)
    if flat:
        text = flatten_names(text)
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            f".include {ROOT / 'benches' / 'column_rig.sp'}\n{text}\n")


def spiceinit(folder):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {models / name}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    for line in lines[3:]:
        if not Path(line.split(" ", 1)[1]).is_file():
            raise BenchError(f"missing device model: {line}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, name, text, names):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}); see {log}")
    return parse_figures(output, names)


# ---------------------------------------------------------------------------
# Model run
# ---------------------------------------------------------------------------


def pattern_include(folder):
    energy = plan.energy()
    keys = [cycle.key for cycle in energy.cycles]
    # packed, word 0 in the low bits, since Icarus has no unpacked array parameters
    lines = [f"localparam int PATTERN_SEARCHES = {len(keys)};",
             f"localparam int PATTERN_FROM = {energy.energy_from};",
             f"localparam logic [{16 * len(energy.preload) - 1}:0] PATTERN_ENTRY = {{"
             + ", ".join(f"16'h{entry:04x}" for entry in reversed(energy.preload)) + "};",
             f"localparam logic [{16 * len(keys) - 1}:0] PATTERN_KEY = {{"
             + ", ".join(f"16'h{key:04x}" for key in reversed(keys)) + "};"]
    path = folder / "model_pattern.svh"
    path.write_text("// written by python/model_bench.py from python/abecam/plan.py\n"
                    + "\n".join(lines) + "\n")
    return path


def run_model(folder, parameters):
    pattern_include(folder)
    binary = folder / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-I", str(folder)]
    for name, value in parameters.items():
        command += ["-P", f"model_tb.{name}={value:.6g}"]
    command += [str(ROOT / "benches" / "model_tb.sv"), str(ROOT / "model" / "abecam_model.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / "model_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed; see {folder / 'model_compile.log'}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "model_run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed; see {folder / 'model_run.log'}")
    names = ["match_delay_ns", "match_valid_ns", "match_seen_ns", "search_energy_pj",
             "word_fj", "word_sl_fj", "word_clk_fj", "word_match_fj",
             "nor_word_fj", "nor_sl_fj", "nor_clk_fj", "nor_match_fj"]
    return parse_figures(ran.stdout, names)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model_bench: environment not set by signoff: {error}", file=sys.stderr)
        return 2

    try:
        spiceinit(folder)
        flat = extracted(Path(netlist).read_text())
        benches = ROOT / "benches"

        # clock buffer
        clock = ngspice(folder, "model_clock",
                        assemble(benches / "model_clock.sp", header, netlist, flat),
                        ["clk_ns", "pre_rise_ns", "pre_fall_ns", "pre_fall_at_ns",
                         "lck_rise_at_ns", "lck_fall_at_ns", "clk_fc"])

        # one word, driven by the clock buffer's edges
        edges = {name: clock[name] for name in
                 ("clk_ns", "pre_rise_ns", "pre_fall_ns", "pre_fall_at_ns",
                  "lck_rise_at_ns", "lck_fall_at_ns")}
        word = ngspice(folder, "model_word",
                       assemble(benches / "model_word.sp", header, netlist, flat, edges),
                       ["chain_ns", "m1_ns", "rm_ns", "evl_ns", "ml_ns", "sense_ns", "m2_ns",
                        "miss_fc", "segment2_miss_fc", "hit_first_fc", "hit_again_fc",
                        "match_c2", "match_c3", "match_c4", "match_c5"])
        m2 = ngspice(folder, "model_m2",
                     assemble(benches / "model_m2.sp", header, netlist, flat),
                     ["m2_ff", "m2_leak_mv"])
        lines = ngspice(folder, "model_lines",
                        assemble(benches / "model_lines.sp", header, netlist, flat),
                        ["sl_fc"])

        # transistors, the delay pattern of the delay bench
        transistor = ngspice(folder, "model_delay",
                             assemble(benches / "search.sp", header, netlist, flat),
                             ["match_delay_ns"])

        bits = [word[f"match_c{cycle}"] > 0.5 * vdd for cycle in (2, 3, 4, 5)]
        if bits != [False, False, True, True]:
            raise BenchError(f"word run read MATCH {bits}, not miss, miss, hit, hit")

        charges = word_charges({"miss": word["miss_fc"],
                                "segment2_miss": word["segment2_miss_fc"],
                                "hit_first": word["hit_first_fc"],
                                "hit_again": word["hit_again_fc"]},
                               m2["m2_ff"], vdd)
        parameters = {"VDD": vdd,
                      "T_CLK": clock["clk_ns"], "T_CHAIN": word["chain_ns"],
                      "T_M1": word["m1_ns"], "T_M2": word["m2_ns"], "T_RM": word["rm_ns"],
                      "T_EVL": word["evl_ns"], "T_ML": word["ml_ns"],
                      "T_SENSE": word["sense_ns"],
                      "Q_SL": lines["sl_fc"], "Q_CLK": clock["clk_fc"],
                      "C_M2": m2["m2_ff"], **charges}
        model = run_model(folder, parameters)
        delay_error = error_pct(model["match_delay_ns"], transistor["match_delay_ns"])
    except (BenchError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"delay_error_pct = {delay_error:.3f}")
    print(f"model_delay_ns = {model['match_delay_ns']:.4f}")
    print(f"transistor_delay_ns = {transistor['match_delay_ns']:.4f}")
    print(f"search_energy_pj = {model['search_energy_pj']:.4f}")
    print(f"nor_energy_ratio_pct = {model['word_fj'] / model['nor_word_fj'] * 100:.2f}")
    for name in ("word_sl_fj", "word_clk_fj", "word_match_fj",
                 "nor_sl_fj", "nor_clk_fj", "nor_match_fj"):
        print(f"{name} = {model[name]:.3f}")
    for name, value in parameters.items():
        print(f"param_{name.lower()} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
