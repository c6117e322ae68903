# EVL lead lost at 1.32 V with an exact replica

## Failure

With the replica an exact copy of the one-bit-miss path (one cam_xor
pull-down, XRN2 equal to N2) and the skewed EVL inverter of the landed
design, EVL rose only 3 ps after the one-bit-miss M2 passed 0.35 V at
ff_hot on the schematic, and 4 ps before it at sf, 1.32 V, 125 C, while the
lead was 119 ps at ss_cold. Under mismatch half of the ff_hot samples went
below zero.

## Cause

RM followed M2 within 10 to 18 ps, so the lead was set by the level of RM
at which EVL crossed VDD/2. That level follows the inverter's trip, which
rises with the supply because the PMOS gains more drive than the NMOS near
its threshold: 0.38 to 0.41 V at 1.32 V and 0.19 to 0.25 V at 1.08 V. Below about
0.3 V RM falls slowly, so the low trip at 1.08 V cost 80 to 120 ps of match
delay at ss while 1.32 V had none to spare.

## Fix

The EVL gate has a second pull-up gated by M1 (XEVQ), fully on once
segment 1 matches, whose share of the trip follows the NMOS threshold and
falls with temperature, against the inverter pull-up's share, which rises
with supply and temperature. A keeper on RM gated by EVL delays RM by a
share of its fall. Over every supply and temperature crossing of the
extracted word the lead now lies between 26 and 110 ps
(doc/attempts/match_delay.md, attempts 13 to 20).
