# DIPSHA core extraction for simulation

# Flatten each cell and extract it with every capacitance; layout/fingers.py then merges the
# fingers of each device into one instance, which keeps the whole-circuit benches near the
# schematic's CPU time.
cd build/layout
foreach cell {dipsha_amp dipsha_cmfb} {
    gds read $cell.gds
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice -o ${cell}_flat.spice
    puts "extract: $cell flat netlist written"
}
quit -noprompt
