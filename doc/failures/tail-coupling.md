# Hit M2 kicked down by TAIL and RM on the drawn row

## Failure

On the first extraction of the drawn word, the hit word's M2 fell from VDD to
0.77 V at ff_hot, 577 mV of droop against 120 mV, and the race bench held it
at only 0.58 VDD. The match delay at ss, 1.08 V was 1.87 ns.

## Cause

The row's Metal3 tracks ran 0.5 um apart in the order RM, TAIL, M2, as the
first track plan put them. The drawn row is 102 um long, twice the estimate,
so the extracted M2 was 38 fF against an estimate of 8 fF, and half of it was
coupling to TAIL (19 fF) and RM. TAIL and RM both fall by a full swing as soon
as segment 1 matches, so they pulled the hit M2 down with them. With TAIL on
a track of its own, 9 fF was still left between the TAIL and M2 risers in the
bit cells and 4 fF between RM and M2.

## Fix

M2 and RM run on Metal4, 2.0 um apart with a VSS shield between them, so RM
stays a copy of M2 in metal, length and spacing. M2 runs low, so that its
riser in each XOR cell is short and sits under the pull-down, away from the
TAIL riser. TAIL runs on Metal3 near the top of the row. The extraction
then gives M2 17.6 fF with 0.5 fF from TAIL and 0.9 fF from RM, and the hit
M2 holds within 104 mV at ff_hot.
