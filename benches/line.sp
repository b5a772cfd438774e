* yanlin line regulation: VIN swept from 3.0 to 3.6 V at a fixed load
.include spice/yl_ldo.spice
.include benches/board.spice
.param sel=1 iload=1m esr=0.05

vin vin 0 3.0
vdig vdig 0 {vdig}
vmode mode 0 {sel*vdig}
xboard vin vout vdig mode 0 0 0 0 0 0 fb fb vout yl_board
iload vout 0 {iload}

.control
op
if v(xboard.xdut.xbias.ns) < 0.02
  echo "error: bias did not leave its zero state"
  quit 1
end
dc vin 3.0 3.6 0.05
set wr_singlescale
set wr_vecnames
wrdata line.txt v(vout)
.endc
.end
