# ---------------------------------------------------------------------------
# plan.py    cycle plans of the whole-macro benches
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from . import pattern

CYCLE_NS = 5.0
LAUNCH_NS = 1.25          # inputs change 1.25 ns after CLK falls
RISE_NS = 2.5             # CLK rises half a cycle after it falls
ENERGY_SEED = 1


@dataclass
class Cycle:
    write: bool
    address: int = 0
    data: int = 0
    key: int = 0


@dataclass
class Plan:
    name: str
    title: str
    preload: list                     # entry of each word at time zero
    cycles: list = field(default_factory=list)
    energy_from: int | None = None    # first cycle counted in the energy figure

    def searches(self):
        return [(index, cycle.key) for index, cycle in enumerate(self.cycles)
                if not cycle.write]

    def expected_entries(self):
        entries = list(self.preload)
        for cycle in self.cycles:
            if cycle.write:
                entries[cycle.address] = cycle.data
        return entries

    def end_ns(self):
        # the last MATCH is read late in the precharge that follows it
        return len(self.cycles) * CYCLE_NS + RISE_NS - 0.1


def lookup():
    entries = pattern.lookup_entries()
    inverse = [entry ^ pattern.MASK for entry in entries]
    plan = Plan("lookup", "abecam lookup, 16 writes and 4 searches on the whole macro",
                preload=inverse)
    plan.cycles = [Cycle(True, word, entries[word], key=0) for word in range(pattern.WORDS)]
    plan.cycles += [Cycle(False, key=key) for key in pattern.lookup_keys()]
    return plan


def columns():
    base = pattern.BASE
    keys = pattern.column_keys(base)
    plan = Plan("columns", "abecam key columns, one search per fixed column",
                preload=[base] + [key for _, key in keys] + [base])
    plan.cycles = [Cycle(False, key=base)]
    plan.cycles += [Cycle(False, key=key) for _, key in pattern.column_keys(base)]
    return plan


def energy():
    entries = pattern.random_words(pattern.WORDS, ENERGY_SEED)
    keys = pattern.random_words(18, ENERGY_SEED + 1)
    plan = Plan("energy", "abecam search energy, random keys on the preloaded macro",
                preload=entries, energy_from=2)
    plan.cycles = [Cycle(False, key=key) for key in keys]
    return plan


PLANS = {"lookup": lookup, "columns": columns, "energy": energy}


def get(name):
    if name not in PLANS:
        raise KeyError(f"no bench plan named {name!r}")
    return PLANS[name]()
