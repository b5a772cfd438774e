* yanlin 0 to 50 mA steps with 100 ns edges: from rest, 20 us after a release,
* and 70 us after a change into the mode under test
.include spice/yl_ldo.spice
.include benches/board.spice
.param sel=1 mid=0 esr=0.05

vin vin 0 {vdd}
vdig vdig 0 {vdig}
vmode mode 0 pwl(0 {sel*vdig} 200u {sel*vdig} 200.01u {(1-sel)*vdig} 400u {(1-sel)*vdig} 400.01u {sel*vdig})
vmid mid 0 {mid*vdig}
xboard vin vout vdig mode mid 0 0 0 0 0 fb fb vout yl_board
vload vout load_node 0
iload load_node 0 pwl(0 0 20u 0 20.1u 50m 80u 50m 80.1u 0 100u 0 100.1u 50m 160u 50m 160.1u 0
+ 470u 0 470.1u 50m 530u 50m 530.1u 0)

.control
op
if v(xboard.xdut.xbias.ns) < 0.02
  echo "error: bias did not leave its zero state"
  quit 1
end
save v(vout) i(vload)
tran 0.05u 531u
set wr_singlescale
set wr_vecnames
wrdata load.txt v(vout) i(vload)
.endc
.end
