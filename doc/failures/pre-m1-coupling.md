# M1 kicked above VDD by the PRE track

## Failure

On the first extraction of the row tile the match delay at ss, 1.08 V was
1.239 ns against 1.026 ns on the schematic with estimated loads. At 125 C
M1 crossed VDD/2 88 ps later and M1B 140 ps later than on the schematic,
and M1 rose to 1.19 V, 0.11 V above VDD, when PRE rose.

## Cause

The Metal1 PRE track ran 0.24 um from the Metal1 M1 track over 5 um of
ml_ctrl, because M1 crossed the cell to the gate of EVQ and PRE crossed it
to P1 and N1. The extraction gave 1.12 fF from PRE to M1 on a node of about
7 fF, so the rising PRE lifted M1 and the chain had that charge to remove
before M1 could fall. The same track passed under the TAIL track (0.53 fF),
which N2 then had to pull down from higher.

## Fix

EVQ moved beside the M1 inverter, so M1 stays within 4 um of the right side
and no longer runs beside PRE. The PRE column moved between the VDD and RMX
columns, the PRE track ends there, and N1 and P1 take PRE over a short track
below M1. PRE to M1 fell to 0.32 fF and PRE to TAIL to 0.03 fF, and the
match delay at ss, 125 C fell to 1.207 ns (doc/attempts/match_delay.md,
attempts 17 and 18).
