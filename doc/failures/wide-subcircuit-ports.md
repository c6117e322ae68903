# Supply port mis-bound on a wide subcircuit

## Failure

In the first delay bench every PMOS of the column rig stayed off. Inside the
rig the VDD port sat near 5 mV while the top-level VDD was at 1.2 V, and the
search lines and precharge never rose. The word itself, instantiated at the
top level, was biased correctly.

## Cause

The rig had 108 ports with VDD at position 107. ngspice 45 replaces a
subcircuit port at position 100 or later by the parameter of the same name,
so the node VDD became the expression {vdd} and was left unconnected. A
reduced deck (one resistor divider inside a wrapper of 100 or more ports)
shows it at once, and the same divider with VDD among the first ports
works for 112 ports.

## Fix

column_rig and cam_array take VDD and VSS as their first ports. Every other
subcircuit stays below 100 ports.
