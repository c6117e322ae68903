# Word line closes late at the slow corner when hot

## Failure

At ss, 1.08 V and 125 C the word line of a write closed 0.18 ns before CLK
fell at the pin, against the 0.3 ns of write_hold_wl_end. Every write bench
had run the slow corner cold only, where the same figure was 0.60 ns.

## Cause

At 1.08 V the slow process is slower hot than cold. The three inverters of
0.8 um length that set the width of WLP are the most sensitive part of the
path. With the two-stage clock buffer, the pulse was 1.00 ns wide at ss,
-40 C and 1.43 ns at ss, 125 C, but only 0.88 ns at ff_hot.

## Fix

The delay-line inverters are 0.65 um long. The pulse is now 0.64 ns wide at
ff_hot and ends 0.59 ns before CLK falls at ss, 125 C (write_hold bench,
schematic). The write rows run the slow corner at both temperature ends,
and a row of the project's own holds the pulse at 0.5 ns or more at ff_hot.
