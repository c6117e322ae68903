# Sequencer compare path too long for the MATCH window

## Failure

The first routed sequencer missed setup by 1.474 ns at the slow corner, 5%
derate, while routing and hold were clean.

## Cause

MATCH is valid 2.2 ns after CLK rises and is captured when CLK falls, 0.3 ns
later. The first RTL compared MATCH with the expected vector at that same
edge and let the result gate every launch register, so about 1.8 ns of
logic (compare, reduction, fan-out to the launch multiplexers) had to fit
into the 0.3 ns window.

## Fix

MATCH goes straight into a 16-bit register at CLK falling and is compared
one edge later, with the expected vector and the check flags carried along.
A failure now stops the sequence one step after the failing search, and
PASS and CB_DONE rise one cycle later (69 and 37 cycles). The routed block
then met setup with 0.25 ns and hold with 0.15 ns.
