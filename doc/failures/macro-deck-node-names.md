# Whole-macro decks stopped on the extracted word

## Failure

Once cam_word was simulated from its extraction, the lookup, energy and
columns runs stopped at once with ".ic syntax error", and their rows were not
measured.

## Cause

The generated decks set each stored node by its schematic path, such as
v(xmacro.xarray.xw0.xb0.d). The extracted word is flat and names that net
xb0_d. signoff renames such probes one level below the bench, as in the short
benches (xhit.xb0.d), but not through the macro and array levels.

## Fix

python/abecam/deck.py writes the stored nodes as the extraction names them,
v(xmacro.xarray.xw0.xb0_d), and the decks were generated again. The lookup
then met at every corner on the extracted word.
