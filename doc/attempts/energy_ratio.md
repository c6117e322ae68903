# energy_ratio_stretch

The stretch row asks that a decoupled word draw at most 35 % of the search
energy of a NOR-type word of the same cells, as the model bench computes it
for random keys (model.nor_energy_ratio_pct). It gates nothing. The model
bench in the clean-clone CI run gave 53.2 % at tt and 52.8 to 54.2 % over
the five corners (doc/datasheet.md section 8).

The ratio is

    r = (S/2 + C + Md) / (S + C + Mn)

where S is the energy of charging every search line of the word once, C the
word's share of clock and precharge, Md the decoupled word's match lines
and word nodes, and Mn the NOR-type match line. A random key toggles half
the columns of the decoupled word, and the NOR-type word resets its search
lines in every precharge, so it charges all of them. C is the same in both
words because both use the same precharge devices and latch. At tt the
model gives S = 83.5, C = 28.5, Md = 14.2 and Mn = 46.8 fJ.

With Md taken to zero, r is still (41.7 + 28.5) / 158.8 = 44 %. Reaching
35 % with Md at zero would need C below 5.9 fJ, a fifth of its value, while
PRE and LCK must still restore M1, M2, ML and RM within the 1.0 ns low time
at ss. Neither the search-line drivers nor the cell sizes move r, because S
scales both words alike. No design attempt was made for this row, because
the bound above holds for every sizing of the present cells and clocking.
