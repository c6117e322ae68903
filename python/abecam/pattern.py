# ---------------------------------------------------------------------------
# pattern.py    lookup entries, search keys and expected match vectors
# ---------------------------------------------------------------------------

import random

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1

# segment 1 is bits 3:0, a chain from M1 (bit 3) down to N1 (bit 0);
# segment 2 is bits 15:4, with bit 15 at the far end of M2
SEGMENT1 = 0x000F
SEGMENT2 = 0xFFF0
NEAR_N1_BIT = 0
FAR_END_BIT = 15

BASE = 0xA5C3

CASES = ("miss-miss", "miss-match", "match-miss", "match-match")


def parity(value):
    return bin(value).count("1") & 1


def group(word):
    """Group {parity(w), w[3] ? w[0] : w[1]} of a word address.

    A stuck address bit flips the parity, and an exchange of two address
    bits moves at least one word into another group, so either fault
    leaves a wrong entry in some word.
    """
    if not 0 <= word < WORDS:
        raise ValueError(f"word {word} out of range")
    select = (word >> 0) & 1 if (word >> 3) & 1 else (word >> 1) & 1
    return (parity(word) << 1) | select


def group_entry(index):
    """Entry of one group: bit 0 from the group's high bit, bit 15 from its low bit."""
    if not 0 <= index < 4:
        raise ValueError(f"group {index} out of range")
    return BASE ^ (((index >> 1) & 1) << NEAR_N1_BIT) ^ ((index & 1) << FAR_END_BIT)


def lookup_entries():
    return [group_entry(group(word)) for word in range(WORDS)]


def lookup_keys():
    return [group_entry(index) for index in range(4)]


def segment_case(entry, key):
    """Index into CASES: 2 * (segment 1 matches) + (segment 2 matches)."""
    check_word_value(entry)
    check_word_value(key)
    diff = entry ^ key
    return 2 * int(diff & SEGMENT1 == 0) + int(diff & SEGMENT2 == 0)


def match_vector(entries, key):
    """MATCH[15:0] as a list of 0/1, one per word."""
    if len(entries) != WORDS:
        raise ValueError(f"expected {WORDS} entries, got {len(entries)}")
    return [int(segment_case(entry, key) == 3) for entry in entries]


def word_cases(entries, keys):
    """Distinct (word, segment case) pairs that the keys reach."""
    if len(entries) != WORDS:
        raise ValueError(f"expected {WORDS} entries, got {len(entries)}")
    return len({(word, segment_case(entry, key))
                for key in keys for word, entry in enumerate(entries)})


def column_keys(base=BASE):
    """One key for each column that the lookup pattern never changes."""
    fixed = [bit for bit in range(BITS) if bit not in (NEAR_N1_BIT, FAR_END_BIT)]
    return [(bit, base ^ (1 << bit)) for bit in fixed]


def random_words(count, seed):
    generator = random.Random(seed)
    return [generator.getrandbits(BITS) for _ in range(count)]


def check_word_value(value):
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= MASK:
        raise ValueError(f"not a {BITS}-bit word: {value!r}")


def decoder_fault_contents(entries, mapping):
    """Array contents after writing entries through a faulty decoder.

    mapping(address) gives the word that a write to address reaches.
    Words never reached keep None.
    """
    contents = [None] * WORDS
    for address, entry in enumerate(entries):
        contents[mapping(address)] = entry
    return contents
