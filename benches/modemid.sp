* yanlin changes between neighbouring levels at no load: 2.5 to 1.8 V at 20 us, 1.8 to 1.2 V
* at 220 us, 1.2 to 1.8 V at 420 us and 1.8 to 2.5 V at 570 us
.include spice/yl_ldo.spice
.include benches/board.spice
.param esr=0.05

vin vin 0 {vdd}
vdig vdig 0 {vdig}
vmode mode 0 pwl(0 {vdig} 20u {vdig} 20.01u 0 570u 0 570.01u {vdig})
vmid mid 0 pwl(0 {vdig} 220u {vdig} 220.01u 0 420u 0 420.01u {vdig})
xboard vin vout vdig mode mid 0 0 0 0 0 fb fb vout yl_board

.control
op
if v(xboard.xdut.xbias.ns) < 0.02
  echo "error: bias did not leave its zero state"
  quit 1
end

save v(vout) v(mode) v(mid) v(vdig)
tran 0.1u 720u
set wr_singlescale
set wr_vecnames
wrdata modemid.txt v(vout) v(mode) v(mid) v(vdig)
.endc
.end
