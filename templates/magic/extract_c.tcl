# Magic C extraction of one kit cell
# Magic is started in the cell's work folder with VALLEY_LAYOUT and VALLEY_CELL set.
set layout $::env(VALLEY_LAYOUT)
set cell $::env(VALLEY_CELL)

# load the layout
load $layout
select top cell

# extract capacitance only
extract path .
extract all

# write the netlist
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $cell.spice
quit -noprompt
