* yanlin top: serial writes of trim codes +5 and -5 at 2.5 V, 1 mA, each read once settled
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/netlists/yl_trim_gates.spice
.include spice/yl_ldo.spice
.include spice/yl_ldo_top.spice
.include benches/board_top.spice
.param esr=0.05 t_release=1u t_plus=60u t_minus=160u t_stop=300u
.include benches/top_pins.spice

.csparam write_plus = {t_plus}
.csparam write_minus = {t_minus}
.csparam stop = {t_stop}
.csparam supply = {vdd}
.csparam logic = {vdig}

vin vin 0 {vdd}
vdig vdig 0 {vdig}
vmode mode_drv 0 {vdig}
iload vout 0 1m
xboard vin vout vdig mode_drv 0 sclk_drv sdi_drv sload_drv rst_n_drv sdo yl_board_top

.control
op
if v(xboard.xdut.xldo.xldo.xbias.ns) < 0.02
  echo "error: bias did not leave its zero state"
  quit 1
end

save v(vout) v(sdo) v(xboard.xdut.xldo.xldo.disch) v(xboard.xdut.trim4) v(xboard.xdut.trim3) v(xboard.xdut.trim2) v(xboard.xdut.trim1) v(xboard.xdut.trim0)
tran 0.2u $&stop

* each code is read as the mean over the 10 us before the next write or the stop
* the output is taken relative to its first point, because meas keeps only seven digits
let read_code0 = write_plus
let read_plus5 = write_minus
let read_minus5 = stop
let centre = v(vout)[0]
let offset = v(vout) - centre
let drift = 0
foreach phase code0 plus5 minus5
  let read = read_$phase
  let start = read - 10u
  let early = read - 50u
  meas tran offset_$phase avg offset from=$&start to=$&read
  meas tran early_$phase find offset at=$&early
  if abs(offset_$phase - early_$phase) gt drift
    let drift = abs(offset_$phase - early_$phase)
  end
  meas tran sdo_level_$phase find v(sdo) at=$&read
  let code_$phase = 0
  foreach bit 4 3 2 1 0
    meas tran bit$bit$phase find v(xboard.xdut.trim$bit) at=$&read
    let code_$phase = 2*code_$phase + (bit$bit$phase gt logic/2)
  end
  let code_$phase = code_$phase - 32*(bit4$phase gt logic/2)
end

* the sink must have let go of the output before the last read
let late = stop - 50u
meas tran disch_peak max v(xboard.xdut.xldo.xldo.disch) from=$&late to=$&stop
if disch_peak gt supply/2
  echo "error: the sink still holds the output at the last read"
  quit 1
end

let vout_code0_v = centre + offset_code0
let vout_plus5_v = centre + offset_plus5
let vout_minus5_v = centre + offset_minus5
let step_pct = 100*(vout_plus5_v - vout_minus5_v)/(10*vout_code0_v)
let drift_pct = 100*drift/(vout_plus5_v - vout_minus5_v)
let trim_code0 = code_code0
let trim_plus5 = code_plus5
let trim_minus5 = code_minus5
let sdo_plus5 = sdo_level_plus5 gt logic/2
let sdo_minus5 = sdo_level_minus5 gt logic/2
print vout_code0_v
print vout_plus5_v
print vout_minus5_v
print step_pct
print drift_pct
print trim_code0
print trim_plus5
print trim_minus5
print sdo_plus5
print sdo_minus5
.endc
.end
