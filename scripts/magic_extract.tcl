# Magic's own extraction of a drawn cell, flat, capacitance only: build/extracted/CELL.magic.spice
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/magic_extract.tcl CELL
set cell [lindex $argv end]
set dir build/extracted/$cell.magic
file mkdir $dir
drc off
crashbackups stop
addpath build/layout
load $cell
select top cell
expand
flatten ${cell}_flat
load ${cell}_flat
cd $dir
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ../$cell.magic.spice
puts "extracted $cell"
quit -noprompt
