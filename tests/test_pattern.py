# ---------------------------------------------------------------------------
# test_pattern.py    lookup pattern, groups and key columns
# ---------------------------------------------------------------------------

import itertools

import pytest

from abecam import pattern


def swap_bits(value, first, second):
    a, b = (value >> first) & 1, (value >> second) & 1
    if a != b:
        value ^= (1 << first) | (1 << second)
    return value


def searched(contents, keys):
    return [pattern.match_vector(contents, key) for key in keys]


def test_group_known_answers():
    assert [pattern.group(word) for word in (0, 1, 2, 3, 8, 9, 15)] == [0, 2, 3, 1, 2, 1, 1]


def test_group_rejects_bad_word():
    for word in (-1, 16):
        with pytest.raises(ValueError):
            pattern.group(word)


def test_groups_hold_four_words_each():
    groups = [pattern.group(word) for word in range(16)]
    assert sorted(groups.count(index) for index in range(4)) == [4, 4, 4, 4]


def test_group_entries_sit_on_a_square():
    entries = [pattern.group_entry(index) for index in range(4)]
    assert entries[0] == pattern.BASE
    assert entries[1] ^ entries[0] == 1 << 15
    assert entries[2] ^ entries[0] == 1 << 0
    assert entries[3] ^ entries[0] == (1 << 15) | 1


def test_segment_case_known_answers():
    base = pattern.BASE
    assert pattern.segment_case(base, base) == 3
    assert pattern.segment_case(base, base ^ 0x0001) == 1
    assert pattern.segment_case(base, base ^ 0x8000) == 2
    assert pattern.segment_case(base, base ^ 0x8001) == 0
    assert pattern.segment_case(base, base ^ 0x0008) == 1
    assert pattern.segment_case(base, base ^ 0x0010) == 2


def test_segment_case_rejects_garbled_words():
    for value in (-1, 1 << 16, "A5C3", 1.0, None):
        with pytest.raises(ValueError):
            pattern.segment_case(value, 0)


def test_four_keys_reach_64_word_cases():
    entries, keys = pattern.lookup_entries(), pattern.lookup_keys()
    assert pattern.word_cases(entries, keys) == 64
    assert pattern.word_cases(entries, keys[:3]) == 48


def test_every_key_hits_exactly_its_group():
    entries = pattern.lookup_entries()
    for index, key in enumerate(pattern.lookup_keys()):
        hits = pattern.match_vector(entries, key)
        assert hits == [int(pattern.group(word) == index) for word in range(16)]


def test_match_vector_rejects_short_array():
    with pytest.raises(ValueError):
        pattern.match_vector([0] * 15, 0)


@pytest.mark.parametrize("bit, value", list(itertools.product(range(4), (0, 1))))
def test_stuck_address_bit_changes_a_match_vector(bit, value):
    entries, keys = pattern.lookup_entries(), pattern.lookup_keys()

    def stuck(address):
        return address | (1 << bit) if value else address & ~(1 << bit)

    contents = pattern.decoder_fault_contents(entries, stuck)
    contents = [0 if entry is None else entry for entry in contents]
    assert searched(contents, keys) != searched(entries, keys)


@pytest.mark.parametrize("first, second", list(itertools.combinations(range(4), 2)))
def test_swapped_address_bits_change_a_match_vector(first, second):
    entries, keys = pattern.lookup_entries(), pattern.lookup_keys()
    contents = pattern.decoder_fault_contents(entries, lambda a: swap_bits(a, first, second))
    assert searched(contents, keys) != searched(entries, keys)


def test_xor_group_would_hide_a1_a3_swap():
    def old_group(word):
        return (word ^ (word >> 2)) & 3

    entries = [pattern.group_entry(old_group(word)) for word in range(16)]
    contents = pattern.decoder_fault_contents(entries, lambda a: swap_bits(a, 1, 3))
    keys = pattern.lookup_keys()
    assert searched(contents, keys) == searched(entries, keys)


def test_column_keys_flip_one_fixed_bit_each():
    keys = pattern.column_keys()
    assert [bit for bit, _ in keys] == list(range(1, 15))
    for bit, key in keys:
        assert key ^ pattern.BASE == 1 << bit


def tie_bits(value, column, source):
    """Column driven from the wrong key bit."""
    return (value & ~(1 << column)) | (((value >> source) & 1) << column)


def column_plan():
    keys = [key for _, key in pattern.column_keys()]
    return [pattern.BASE] + keys + [pattern.BASE], [pattern.BASE] + keys


def test_column_plan_hits_one_entry_a_search():
    entries, keys = column_plan()
    vectors = searched(entries, keys)
    assert vectors[0] == [1] + [0] * 14 + [1]
    for index, vector in enumerate(vectors[1:], start=1):
        assert vector == [int(word == index) for word in range(16)]


@pytest.mark.parametrize("first, second", list(itertools.permutations(range(1, 15), 2)))
def test_miswired_key_columns_are_seen(first, second):
    entries, keys = column_plan()
    good = searched(entries, keys)
    assert searched(entries, [tie_bits(key, first, second) for key in keys]) != good
    assert searched(entries, [swap_bits(key, first, second) for key in keys]) != good


def test_random_words_repeat_for_a_seed():
    assert pattern.random_words(5, 1) == pattern.random_words(5, 1)
    assert pattern.random_words(5, 1) != pattern.random_words(5, 2)
    assert all(0 <= value < 1 << 16 for value in pattern.random_words(100, 3))
