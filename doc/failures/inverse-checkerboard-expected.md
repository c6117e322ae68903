# Inverse checkerboard searched against inverted expectations

## Failure

On the model, the first inverse-checkerboard search raised FAIL with
FAIL_IDX 0, and the self-checking bench counted 5 failures.

## Cause

Inverting both the stored entries and the search keys leaves every match
vector as it was in the checkerboard. The first RTL also inverted the
expected vectors of the two inverse searches.

## Fix

The inverse searches expect the checkerboard's vectors. The bench checks
every step of the sequence and every MATCH vector against its own model of
the array.
