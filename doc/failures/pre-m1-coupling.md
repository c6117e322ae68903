# M1 kicked above VDD by the PRE track

## Failure

On the extracted row tile at commit 04128b4 the match delay at ss, 1.08 V,
125 C was 1.240 ns against 1.026 ns on the schematic with estimated loads.
M1 crossed VDD/2 88 ps later and M1B 140 ps later than on the schematic,
and M1 rose to 1.19 V, 0.11 V above VDD, when PRE rose.

## Cause

M1 crossed ml_ctrl on Metal1 to the gate of EVQ, and the Metal1 PRE track
crossed it to P1 and N1, so the two ran side by side over about 5 um. The
extraction gave 1.12 fF from PRE to M1 with the tracks 0.24 um apart, and
0.72 fF once the PRE track was lifted to 0.31 um, on a node of about 7 fF.
The rising PRE lifted M1, and the chain had that charge to remove before
M1 could fall. Before the lift the same track also ran under the TAIL track
(0.53 fF), which N2 then had to pull down from higher.

## Fix

The PRE column moved between the VDD and RMX columns and the PRE track now
ends there, with N1 and P1 on a short track below M1, which took PRE to
TAIL to 0.03 fF (doc/attempts/match_delay.md, attempt 17). EVQ then moved
beside the M1 inverter, so M1 runs only about 4 um in from the right side
and no longer beside PRE (attempt 18). PRE to M1 fell to 0.32 fF and the
match delay at ss, 125 C to 1.207 ns.
