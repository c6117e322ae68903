# Word line still open when CLK falls

## Failure

The write_hold bench switches ADDR and DIN right at CLK falling after a
write. At ss_cold the word line of the first word was still at VDD when CLK
fell, and ended 0.31 ns after it, against the required 0.3 ns before. The
next word's data reached that word's bit lines and took the worst cells to
0.07 V of differential before the word line closed. At sf_cold the pulse
ended only 0.19 ns before CLK fell.

## Cause

Two things added up. The delay line that sets the width of WLP had five
inverters of 0.8 um length, which made the pulse 1.66 ns wide at tt and
1.97 ns at ss_cold. The NAND gates of the row decoder had 0.3 um pull-ups,
so the trailing edge from WLP to the word line took 0.82 ns at ss_cold
against 0.49 ns for the leading edge.

## Fix

The delay line has three inverters, and the decoder's NAND pull-ups are
0.6 um. The word line now ends 0.60 ns before CLK falls at ss_cold, 0.93 ns
at sf_cold, and is 0.88 ns wide at ff_hot (write_hold bench, schematic).
