# Held ML kicked above VDD by the PRE column

## Failure

On the extracted word the droop row read 135.8 mV at ff_hot against 120 mV.
The hit word's M2 held within 104 mV, but the ML of the segment-1-miss word
rose to 1.456 V, 0.14 V above VDD, when PRE rose, and the keeper then took it
back to VDD. Droop is read from the highest level after PRE rises, so the
whole return counted.

## Cause

The PRE column of ml_ctrl ran on Metal2 at the left edge of the cell, 0.34 um
from the ML riser of ml_ctrl and beside the ML strap of ml_sense, and passed
under ML's Metal3 pad. The extraction gave 0.575 fF from PRE to ML, a large
share of a line of a few fF, on top of P3's gate overlap.

## Fix

The PRE column moved to x = 6.58 um, between the TAIL and RM risers, and N1
takes PRE over a Metal3 bridge along the VSS rail. PRE to ML fell to
0.037 fF, the held ML rises 47 mV above VDD, and the droop is 106.5 mV, set
by the hit M2. The PRE wire is about 1 fF longer a word, which costs 11 ps of
match delay at ss (doc/attempts/droop.md, attempt 5).
