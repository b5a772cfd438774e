* yanlin output shorted to VSS through 0.5 Ohm from regulation in 2.5 V mode
.include spice/yl_ldo.spice
.include benches/board.spice
.param esr=0.05

vin vin 0 {vdd}
vdig vdig 0 {vdig}
vmode mode 0 {vdig}
xboard vin vout vdig mode 0 0 0 0 0 0 fb fb vout yl_board

* the short: a conductance that rises from zero to 2 S in 10 ns at 20 us, set by a PWL control
vshort close 0 pwl(0 0 20u 0 20.01u 1)
bshort vout 0 i = v(vout) * v(close) / 0.5

.control
op
if v(xboard.xdut.xbias.ns) < 0.02
  echo "error: bias did not leave its zero state"
  quit 1
end

save v(vout) v(vin) v(close) i(vin)
tran 0.1u 81u
set wr_singlescale
set wr_vecnames
wrdata short.txt v(vout) v(vin) v(close) i(vin)
.endc
.end
