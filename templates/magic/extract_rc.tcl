# Magic R and C extraction of one kit cell
# Magic is started in the cell's work folder with VALLEY_LAYOUT and VALLEY_CELL set.
set layout $::env(VALLEY_LAYOUT)
set cell $::env(VALLEY_CELL)

# load the layout
load $layout
select top cell

# extract with resistance
extract path .
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all

# write the netlist
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $cell.spice
quit -noprompt
