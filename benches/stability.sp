* yanlin loop gain by double injection at the feedback node
.include spice/yl_ldo.spice
.include benches/board.spice
.param sel=1 mid=0 esr=0.05 iload=0 vz=1 iz=0

vin vin 0 {vdd}
vdig vdig 0 {vdig}
vmode mode 0 {sel*vdig}
vmid mid 0 {mid*vdig}
xboard vin vout vdig mode mid 0 0 0 0 0 fbd fbc vout yl_board
iload vout 0 {iload}

* voltage injection from the divider side (fbd) to the OTA side (fbc), current injection into fbc
vinject fbc fbd dc 0 ac {vz}
iinject 0 fbc dc 0 ac {iz}

.control
op
if v(xboard.xdut.xbias.ns) < 0.02
  echo "error: bias did not leave its zero state"
  quit 1
end
ac dec 20 1 1g
let t_voltage = -v(fbd)/v(fbc)
set voltage_plot = $curplot
alterparam vz=0
alterparam iz=1
reset
ac dec 20 1 1g
let t_current = i(vinject)/(1 - i(vinject))
let t_voltage = {$voltage_plot}.t_voltage
let loop = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop
.endc
.end
