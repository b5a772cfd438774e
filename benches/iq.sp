* yanlin quiescent current at no load, discharging path included
.include spice/yl_ldo.spice
.include benches/board.spice
.param sel=1 mid=0 esr=0.05
.csparam mid_run = {mid}

vin vin 0 {vdd}
vdig vdig 0 {vdig}
vmode mode 0 {sel*vdig}
vmid mid 0 {mid*vdig}
xboard vin vout vdig mode mid 0 0 0 0 0 fb fb vout yl_board

.control
op
if v(xboard.xdut.xbias.ns) < 0.02
  echo "error: bias did not leave its zero state"
  quit 1
end
tran 0.1u 50u
meas tran iq_avg avg i(vin) from=30u to=50u
* 1.8 V runs print a figure of their own
if mid_run > 0.5
  let iq_1v8_ua = -iq_avg*1e6
  print iq_1v8_ua
else
  let iq_ua = -iq_avg*1e6
  print iq_ua
end
.endc
.end
