* yanlin mode changes at no load: 2.5 V to 1.2 V at 20 us, back at 320 us
.include spice/yl_ldo.spice
.include benches/board.spice
.param esr=0.05

vin vin 0 {vdd}
vdig vdig 0 {vdig}
vmode mode 0 pwl(0 {vdig} 20u {vdig} 20.01u 0 320u 0 320.01u {vdig})
xboard vin vout vdig mode 0 0 0 0 0 0 fb fb vout yl_board

.control
op
if v(xboard.xdut.xbias.ns) < 0.02
  echo "error: bias did not leave its zero state"
  quit 1
end

save v(vout) v(mode) v(vdig) v(vin) i(vin) v(xboard.vref) v(xboard.xdut.det) v(xboard.xdut.disch)
tran 0.1u 720u
set wr_singlescale
set wr_vecnames
wrdata mode.txt v(vout) v(mode) v(vdig) v(vin) i(vin) v(xboard.vref) v(xboard.xdut.det) v(xboard.xdut.disch)
.endc
.end
