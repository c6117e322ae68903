# Bit cells redrawn for two contact rules

## Failure

While the XOR and XNOR cells were drawn at the 4.0 um pitch, two rules forced
their columns to be redrawn. The kit's maximal KLayout deck reported M1.c1
wherever a 0.16 um Metal1 line ended flush at a contact, and Gat.d was
reported at the contact pads of the 0.15 um compare and pull-up devices.

## Cause

M1.c1 asks for 0.05 um of Metal1 beyond a contact on its end caps. The deck
waives a short enclosure on one side, or on two opposite sides, but not on
two adjacent sides. A 0.16 um line that ends at the contact's edge encloses
it by 0 on both flanks and on the end, so it fails, although the line passes
M1.c (0 um) and looks like a normal drawn stub.

A 0.15 um device needs a contact pad of 0.30 um of Activ (0.16 um contact
and 0.07 um enclosure on each side), so its Activ widens into a dogbone at
each contact. Gat.d keeps every Activ edge 0.07 um from the GatPoly. At the
0.255 um contact-to-gate step that Cnt.f allows for a 0.30 um device, the
widened pad of a 0.15 um device comes 0.04 um from the gate and fails.

## Fix

Every Metal1 line that ends at a contact now ends 0.05 um past it (the
`line_end` pad of 0.26 by 0.16 um), or meets the contact with a pad that
encloses it by at least 0.05 um on two opposite sides. The columns that carry
0.15 um devices step 0.285 um from contact to gate (0.065 half gate, 0.07
Gat.d and 0.15 half pad), and only the 0.30 um storage and access devices
keep the 0.255 um step. The same 0.285 um step is used for the raised source
contact of the XOR pull-down, whose Activ also widens beyond the channel.
