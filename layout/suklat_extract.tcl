# Suklat block extraction
# Magic's extraction of one drawn block into a flat netlist, capacitance to every node and no
# resistance, as the sign-off extracts it; scripts/merge_parallel.py then merges the parallel fingers.
# Run from the project's root with SUKLAT_CELL naming the block: make pex runs it for each.
crashbackups stop
drc off
set cell $env(SUKLAT_CELL)
set root [pwd]

# read the block
gds read build/layout/$cell.gds
load $cell
select top cell
expand

# extract capacitance to every node, no resistance
cd build/pex/$cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o $cell.flat.spice
cd $root
quit -noprompt
