# ---------------------------------------------------------------------------
# check.py    match vectors of a whole-macro run against its plan
# ---------------------------------------------------------------------------

import math
import re

from . import pattern

MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)


class CheckError(Exception):
    pass


def read_measures(text):
    """Measure values of an ngspice log, by lower-case name."""
    values = {}
    for line in text.splitlines():
        found = MEASURE.match(line)
        if not found:
            continue
        name, value = found.group(1).lower(), found.group(2)
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = None     # 'failed' and the like
    return values


def need(values, name):
    if name not in values:
        raise CheckError(f"measure {name} is missing from the log")
    value = values[name]
    if value is None or not math.isfinite(value):
        raise CheckError(f"measure {name} has no value")
    return value


def logic(value, vdd):
    return int(value > 0.5 * vdd)


def read_word(values, prefix, vdd):
    bits = [logic(need(values, f"{prefix}{bit}"), vdd) for bit in range(pattern.BITS)]
    return sum(bit << index for index, bit in enumerate(bits))


def evaluate(plan, values):
    """Figures of one run: wrong_bits, word_cases, stored_errors, match_margin_frac."""
    vdd = need(values, "vdd_level")
    if not 0.9 < vdd < 1.5:
        raise CheckError(f"supply level {vdd} V is outside the macro's range")

    stored = [read_word(values, f"stored_w{word}_b", vdd) for word in range(pattern.WORDS)]
    expected_entries = plan.expected_entries()
    stored_errors = sum(bin(a ^ b).count("1") for a, b in zip(stored, expected_entries))

    wrong_bits = 0
    margin = math.inf
    keys_read = []
    for number, (_, key) in enumerate(plan.searches()):
        key_read = read_word(values, f"key_s{number}_b", vdd)
        if key_read != key:
            raise CheckError(f"search {number} applied key {key_read:04x}, plan says {key:04x}")
        keys_read.append(key_read)
        expected = pattern.match_vector(expected_entries, key)
        for word in range(pattern.WORDS):
            level = need(values, f"match_s{number}_w{word}")
            wrong_bits += int(logic(level, vdd) != expected[word])
            side = level - 0.5 * vdd if expected[word] else 0.5 * vdd - level
            margin = min(margin, side / vdd)

    if not keys_read:
        raise CheckError("the plan has no search")
    return {
        "wrong_bits": wrong_bits,
        "word_cases": pattern.word_cases(stored, keys_read),
        "stored_errors": stored_errors,
        "match_margin_frac": round(margin, 4),
    }
