# Droop reading moved with the linear solver

## Failure

Switching the short benches from the Sparse solver to KLU moved the droop
deck's ML reading by 8 mV at ff_hot, while no other figure moved by more than
1 %.

## Cause

The match latches were left free at time zero. Each powered up in whichever
state the operating point found, and the two solvers found different ones. A
latch that starts high kicks HIT and, through the sense inverter's gate, ML
as it first opens, so the held ML started its 10 ns from another level.

## Fix

Every short bench sets both latches with .ic as the previous search left
them. The droop deck's previous search hits the word whose ML is held, so
that the held ML always sees the kick, and the other decks start with both
latches low after a miss (doc/records/bench_cost.md).
