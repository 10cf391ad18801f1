# Each leaf stays a subcircuit, so the core's netlist shows which of its nets
# reaches each leaf port. Capacitance is left out.
set cell $::env(WELL_CELL)
load $cell
select top cell
extract do local
extract all
ext2spice hierarchy on
ext2spice cthresh infinite
ext2spice format ngspice
ext2spice -o $cell.hier.spice
quit -noprompt
