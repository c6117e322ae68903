# Short benches stopped once the words sat inside a pair

## Failure

When the short benches first instantiated cells/cam_pair.sp around the
extracted cam_word, every run stopped at once with ".ic syntax error".

## Cause

The decks set and probed the nets inside a word by their schematic paths,
such as v(xpair.x0.xb0.d). signoff renames a schematic path into the
extraction's flat name only below an instance of a listed cell. With cam_word
listed and cam_pair a schematic around it, the path held one level too many.

## Fix

The decks write the nets inside a word as the extraction names them
(v(xpair.x0.xb0_d), v(xpair.x1.xctrl_evl)). The same names hold once cam_pair
itself is the listed leaf, whose extraction flattens both rows. The model
bench, which assembles its own decks, flattens any depth of schematic path in
the same way (python/model_bench.py, flatten_names).
