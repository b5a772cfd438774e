# flat extraction of one drawn cell, capacitance only, for yanlin.merge
set cell $::env(CELL)
path search ..
load $cell
select top cell
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o ${cell}_flat.spice $cell
quit -noprompt
