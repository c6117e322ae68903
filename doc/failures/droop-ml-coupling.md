# Held M2 stepped down by the falling hit ML

## Failure

The first droop run at ff_hot (1.32 V, 125 C) gave 127.6 mV on the M2 of the
fully matching word against the 120 mV limit. The same step set the least M2
level in the race and charge-sharing benches.

## Cause

The discharge stack had N3 (gate M2) on the ML side and N4 (gate EVL) next to
VSS. When the hit ML fell from VDD to 0 V, the channel and overlap of the
on N3, and the overlap of P4, coupled that swing onto M2, which is held only by
its own capacitance once P2 is off. M2 dropped by about 117 mV within 100 ps.
Leakage was small: with ML held high in a scratch copy, the twelve off XOR
pull-downs took 0.9 mV from M2 in 10 ns.

## Fix

N4 now sits on the ML side and N3 next to VSS, so the ML swing lands on the
driven EVL net. The droop at ff_hot fell to 24.5 mV. The swap moved EVL
closer to the one-bit-miss M2 at ff_hot, so the replica load was raised from
about 1.2 to about 1.3 times the M2 load, which brought the margin of EVL over
M2 at 0.35 V back to 46 ps. The match delay at ss_cold is 1.39 ns at 125 C.
