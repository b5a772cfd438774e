* yanlin top at power-up: VDIG ramps with RST_N held low, then RST_N is released; 2.5 V, 1 mA
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/netlists/yl_trim_gates.spice
.include spice/yl_ldo.spice
.include spice/yl_ldo_top.spice
.include benches/board_top.spice
.param esr=0.05 t_dig=10u t_ramp=100u t_hold=50u t_stop=500u
.param t_release={t_dig+t_ramp+t_hold}

.csparam ramp = {t_ramp}
.csparam release = {t_release}
.csparam stop = {t_stop}
.csparam logic = {vdig}

vin vin 0 {vdd}
vdig vdig 0 pwl(0 0 {t_dig} 0 {t_dig+t_ramp} {vdig})
* MODE is driven high by logic on VDIG, so it follows the ramp
vmode mode_drv 0 pwl(0 0 {t_dig} 0 {t_dig+t_ramp} {vdig})
vsclk sclk_drv 0 0
vsdi sdi_drv 0 0
vsload sload_drv 0 0
vrst_n rst_n_drv 0 pwl(0 0 {t_release} 0 {t_release+10n} {vdig})
iload vout 0 1m
xboard vin vout vdig mode_drv 0 sclk_drv sdi_drv sload_drv rst_n_drv sdo yl_board_top

.control
op
if v(xboard.xdut.xldo.xldo.xbias.ns) < 0.02
  echo "error: bias did not leave its zero state"
  quit 1
end

* the step is held to a two-hundredth of the VDIG ramp, so the registers' power-up is not
* left to the step control
save v(vout) v(sdo) v(xboard.xdut.trim4) v(xboard.xdut.trim3) v(xboard.xdut.trim2) v(xboard.xdut.trim1) v(xboard.xdut.trim0)
let tmax = ramp/200
tran 0.2u $&stop 0 $&tmax

* code and SDO while RST_N is held, and 20 us after it is released
let held = release - 1u
let read = release + 20u
foreach phase held read
  let at = $phase
  meas tran sdo_$phase find v(sdo) at=$&at
  let code_$phase = 0
  let rail_$phase = 0
  foreach bit 4 3 2 1 0
    meas tran bit$bit$phase find v(xboard.xdut.trim$bit) at=$&at
    let code_$phase = 2*code_$phase + (bit$bit$phase gt logic/2)
    let off_rail = (bit$bit$phase lt logic/2)*abs(bit$bit$phase) + (bit$bit$phase ge logic/2)*abs(logic - bit$bit$phase)
    if off_rail gt rail_$phase
      let rail_$phase = off_rail
    end
  end
  let code_$phase = code_$phase - 32*(bit4$phase gt logic/2)
end

* the output relative to its first point, because meas keeps only seven digits
let centre = v(vout)[0]
let offset = v(vout) - centre
let start = stop - 10u
meas tran offset_end avg offset from=$&start to=$&stop

let reset_vout_v = centre + offset_end
let reset_code_held = code_held
let reset_code = code_read
let reset_sdo = sdo_read gt logic/2
let reset_rail_v = (rail_held gt rail_read)*rail_held + (rail_held le rail_read)*rail_read
print reset_vout_v
print reset_code_held
print reset_code
print reset_sdo
print reset_rail_v
.endc
.end
