# Word line closes late once the periphery carries its wires

## Failure

With estimated wire loads on the periphery schematics (WLP along the array's
lower edge, EN and the predecode lines over the 16 rows, 0.2 fF/um), the word
line of a write closed 0.04 ns before CLK fell at ss, 1.08 V, 125 C, against
the 0.3 ns of write_hold_slow_wl_end (write_hold bench, extracted word of the
landed row with the periphery as schematics). Without the wires the figure
had been 0.47 ns.

## Cause

The end of WLP reached the word line through six stages: the enable NAND, its
inverter, the predecode NAND3 with EN as its third input, the predecode
inverter on 22 fF of line, the word-line NAND2 and the word-line inverter. At
ss, 125 C each loaded stage took 0.2 to 0.3 ns.

## Fix

EN moved from the predecode gates to the word-line gates, which became
NAND3s with EN next to the output. The predecode lines then settle from the
address setup, and the pulse end reaches WL in three stages. The delay-line
inverters were shortened from 0.65 um to 0.60 um. On the same netlist the
word line now closes 0.42 ns before CLK falls at ss, 125 C, and the pulse is
0.64 ns wide at ff_hot.
