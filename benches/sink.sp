* yanlin sink current in regulation at 0 mA, each mode from its operating point (the 1.8 V
* level alone when mid is set);
* then a current forced into VOUT raises it slowly until the sink trips
.include spice/yl_ldo.spice
.include benches/board.spice
.param sel=1 mid=0 esr=0.05
.csparam mid_run = {mid}

vin vin 0 {vdd}
vdig vdig 0 {vdig}
vmode mode 0 {sel*vdig}
vmid mid 0 {mid*vdig}
vsink_meter vsnk vout 0
xboard vin vout vdig mode mid 0 0 0 0 0 fb fb vsnk yl_board
iforce vin vout pwl(0 0 20u 0 220u 1m)

.control
set wr_singlescale
set wr_vecnames
set modes = ( 1 0 )
if mid_run > 0.5
  set modes = ( 0 )
end
foreach mode $modes
  alterparam sel=$mode
  reset
  * reset clears the saves and the stop, so both are set again for each mode
  save v(vout) i(vsink_meter) v(xboard.xdut.xbias.ns)
  * the run ends once the tripped sink draws over 1 mA, more than the forced current ever
  * reaches; ngspice reports this stop as "too many iterations without convergence"
  stop when vsink_meter#branch < -1m
  tran 0.1u 220u
  if v(xboard.xdut.xbias.ns) < 0.02
    echo "error: bias did not leave its zero state"
    quit 1
  end
  wrdata sink_{$mode}.txt v(vout) i(vsink_meter)
end
.endc
.end
