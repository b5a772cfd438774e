* yanlin whole run: supply ramp at 1.2 V, change to 2.5 V, load step and release,
* change to 1.2 V, load step and release; each phase read 1 ms after an overshoot
.include spice/yl_ldo.spice
.include benches/board.spice
.param esr=0.05

vin vin 0 pwl(0 0 10u 0 110u {vdd})
vdig vdig 0 pwl(0 0 10u 0 110u {vdig})
vmode mode 0 pwl(0 0 1.1m 0 1.10001m {vdig} 3.4m {vdig} 3.40001m 0)
vload vout load_node 0
iload load_node 0 pwl(0 0 2.2m 0 2.2001m 50m 2.3m 50m 2.3001m 0 4.5m 0 4.5001m 50m 4.6m 50m 4.6001m 0)
xboard vin vout vdig mode 0 0 0 0 0 0 fb fb vout yl_board

.control
save v(vout) v(mode) i(vload) v(vdig)
* only settled levels are read, so the step is left to the error control up to 10 us
tran 0.2u 5.6m 0 10u
set wr_singlescale
set wr_vecnames
wrdata whole.txt v(vout) v(mode) i(vload) v(vdig)
.endc
.end
