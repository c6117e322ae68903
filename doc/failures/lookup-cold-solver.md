# Whole-macro lookup too slow at ss_cold

## Failure

In the first full sign-off run the lookup deck finished in 9 to 11 minutes
at tt, ff_hot, sf_cold and fs_hot, but had not finished at ss_cold after
the 45 minutes allowed, so lookup gave no value there.

## Cause

The number of time points and Newton iterations at ss_cold was the same as
at the other corners. The time per iteration was not: on the first 5 ns of
the deck the default sparse solver took 5.1 minutes, while the same deck
with `.option klu` took 58 s for the same 975 iterations and 185 time
points. At -40 C the off devices conduct so little that the matrix is
nearly singular at many nodes, and the default solver spends its time
pivoting. A 1e12 ohm shunt at every node cut the time to 2 minutes, which
confirms the cause, but it adds a path that the circuit does not have.

## Fix

The generated whole-macro decks (lookup, energy, columns) set `.option klu`.
The short benches keep the default solver, which is fast enough at every
corner for a few hundred devices.
