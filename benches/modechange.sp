* yanlin mode changes at no load: 2.5 V to 1.2 V at 5 us, back at 305 us
.include spice/yl_ldo.spice
.include benches/board.spice
.param esr=0.05

vin vin 0 {vdd}
vdig vdig 0 {vdig}
vmode mode 0 pwl(0 {vdig} 5u {vdig} 5.01u 0 305u 0 305.01u {vdig})
xboard vin vout vdig mode 0 0 0 0 0 0 fb fb vout yl_board

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(mode) v(vdig) v(vin) i(vin) v(xboard.vref) v(xboard.xdut.det) v(xboard.xdut.disch) v(xboard.xdut.xbias.ns)

* the release and the first change's peak current are read from this run of that change alone,
* with the step capped at 20 ns, because the detector tap can touch VREF for some 30 ns before
* its last fall
tran 0.1u 60u 0 20n
if v(xboard.xdut.xbias.ns) < 0.02
  echo "error: bias did not leave its zero state"
  quit 1
end
wrdata release.txt v(vout) v(mode) v(vdig) v(vin) i(vin) v(xboard.vref) v(xboard.xdut.det) v(xboard.xdut.disch)

tran 0.1u 705u
wrdata mode.txt v(vout) v(mode) v(vdig) v(vin) i(vin) v(xboard.vref) v(xboard.xdut.det) v(xboard.xdut.disch)
.endc
.end
