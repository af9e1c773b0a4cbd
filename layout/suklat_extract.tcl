# Suklat extraction of the drawn core
# Extract each drawn block into one flat netlist, capacitance to every node, no resistance, as the
# sign-off extracts it; scripts/merge_parallel.py then merges the parallel fingers.
# Run from the project's root by `make pex`.
crashbackups stop
drc off
set root [pwd]
file mkdir build/pex
foreach cell {suklat_preamp suklat_latch suklat_dac} {
    # read the block
    cd $root
    gds read build/layout/$cell.gds
    load $cell
    select top cell
    expand

    # extract capacitance to every node, no resistance
    cd build/pex
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o $cell.flat.spice
}
quit -noprompt
