* yanlin dropout at 50 mA in 2.5 V mode, swept down from 3.0 V
.include spice/yl_ldo.spice
.include benches/board.spice
.param esr=0.05

vin vin 0 3.3
vdig vdig 0 {vdig}
vmode mode 0 {vdig}
xboard vin vout vdig mode 0 0 0 0 0 0 fb fb vout yl_board
iload vout 0 50m

.control
* the sweep starts in regulation at every corner and passes the 2 % point by more than 0.1 V;
* each point needs gmin stepping, so the span and the 10 mV step set the run's length
dc vin 3.0 2.5 -0.01
set wr_singlescale
set wr_vecnames
wrdata dropout.txt v(vout)
.endc
.end
