yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# cells that the kit's flow excludes, and the probe cells (SPICE unlike their layout),
# lpflow cells (extra supplies) and zero-drive cells
set dont_use {}
set excluded [open $::env(PDK_ROOT)/sky130A/libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells]
foreach cell [split [read $excluded] "\n"] {
    if {$cell ne ""} { lappend dont_use -dont_use $cell }
}
close $excluded
lappend dont_use -dont_use *probe* -dont_use *lpflow* -dont_use *_0

read_liberty -lib $lib
read_verilog -sv rtl/yl_trim.sv
synth -flatten -top yl_trim
dfflibmap -liberty $lib {*}$dont_use
abc -liberty $lib {*}$dont_use
opt_clean -purge
check -assert
stat -liberty $lib

write_verilog -noattr -noexpr build/netlists/yl_trim_gates.v
