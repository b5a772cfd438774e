* yanlin supply rejection at 50 mA
.include spice/yl_ldo.spice
.include benches/board.spice
.param sel=1 esr=0.05

vin vin 0 dc {vdd} ac 1
vdig vdig 0 {vdig}
vmode mode 0 {sel*vdig}
xboard vin vout vdig mode 0 0 0 0 0 0 fb fb vout yl_board
iload vout 0 50m

.control
op
if v(xboard.xdut.xbias.ns) < 0.02
  echo "error: bias did not leave its zero state"
  quit 1
end
ac dec 10 100 1meg
set wr_singlescale
set wr_vecnames
wrdata psrr.txt v(vout)
.endc
.end
