# Measured corner tables

These files are generated, not written by hand. Each folder holds the corner folder (model/corner/) that the model bench, benches/model.sh, wrote in a run of `signoff sim signoff/tayra.toml model --corner CORNER` at tt, ss and ff, copied unchanged. The tables come from the characterisation decks on the schematic netlists with estimated wire loads, not from an extracted layout. The logic testbench runs its normal cases on them.

To renew them, run the model bench at each corner and copy its model/corner/ folder over the folder of that corner.
