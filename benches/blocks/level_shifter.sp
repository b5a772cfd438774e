* yl_level_shifter: state without VDIG, delay and static current, loaded by yl_divider
* ngspice takes PDK_ROOT from the environment in the path only; benches/blocks/level_shifter_corners.sh
* writes copies with another section, temperature and supplies
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vin_v=3.3 vdig_v=1.8

* trapezoidal ringing shows up as nA of false supply current once the cell is static, so gear is used
.option method=gear

.include build/netlists/schematic_blocks.spice

* schedule: VDIG 200 us after the ramp's end, then every input rises and falls
.param tramp=200u
.param tdig={1u+tramp+200u}
.param trise={tdig+30u}
.param tfall={trise+20u}
.param tstop={tfall+20u}
.param tstep={max(10n, tramp/1000)}
.csparam ramp_end={1u+tramp}
.csparam tdig={tdig}
.csparam trise={trise}
.csparam tfall={tfall}
.csparam tstop={tstop}
.csparam tstep={tstep}
.csparam vin_v={vin_v}
.csparam vdig_v={vdig_v}

* the ramp has a point every 1/200 of its length (python3 -m yanlin.ramp vvin vin 1u tramp vin_v)
vvin vin 0 pwl(
+ 0 0 1u 0 {1u+tramp*0.005} {vin_v*0.005} {1u+tramp*0.01} {vin_v*0.01} {1u+tramp*0.015} {vin_v*0.015} {1u+tramp*0.02} {vin_v*0.02}
+ {1u+tramp*0.025} {vin_v*0.025} {1u+tramp*0.03} {vin_v*0.03} {1u+tramp*0.035} {vin_v*0.035} {1u+tramp*0.04} {vin_v*0.04} {1u+tramp*0.045} {vin_v*0.045}
+ {1u+tramp*0.05} {vin_v*0.05} {1u+tramp*0.055} {vin_v*0.055} {1u+tramp*0.06} {vin_v*0.06} {1u+tramp*0.065} {vin_v*0.065} {1u+tramp*0.07} {vin_v*0.07}
+ {1u+tramp*0.075} {vin_v*0.075} {1u+tramp*0.08} {vin_v*0.08} {1u+tramp*0.085} {vin_v*0.085} {1u+tramp*0.09} {vin_v*0.09} {1u+tramp*0.095} {vin_v*0.095}
+ {1u+tramp*0.1} {vin_v*0.1} {1u+tramp*0.105} {vin_v*0.105} {1u+tramp*0.11} {vin_v*0.11} {1u+tramp*0.115} {vin_v*0.115} {1u+tramp*0.12} {vin_v*0.12}
+ {1u+tramp*0.125} {vin_v*0.125} {1u+tramp*0.13} {vin_v*0.13} {1u+tramp*0.135} {vin_v*0.135} {1u+tramp*0.14} {vin_v*0.14} {1u+tramp*0.145} {vin_v*0.145}
+ {1u+tramp*0.15} {vin_v*0.15} {1u+tramp*0.155} {vin_v*0.155} {1u+tramp*0.16} {vin_v*0.16} {1u+tramp*0.165} {vin_v*0.165} {1u+tramp*0.17} {vin_v*0.17}
+ {1u+tramp*0.175} {vin_v*0.175} {1u+tramp*0.18} {vin_v*0.18} {1u+tramp*0.185} {vin_v*0.185} {1u+tramp*0.19} {vin_v*0.19} {1u+tramp*0.195} {vin_v*0.195}
+ {1u+tramp*0.2} {vin_v*0.2} {1u+tramp*0.205} {vin_v*0.205} {1u+tramp*0.21} {vin_v*0.21} {1u+tramp*0.215} {vin_v*0.215} {1u+tramp*0.22} {vin_v*0.22}
+ {1u+tramp*0.225} {vin_v*0.225} {1u+tramp*0.23} {vin_v*0.23} {1u+tramp*0.235} {vin_v*0.235} {1u+tramp*0.24} {vin_v*0.24} {1u+tramp*0.245} {vin_v*0.245}
+ {1u+tramp*0.25} {vin_v*0.25} {1u+tramp*0.255} {vin_v*0.255} {1u+tramp*0.26} {vin_v*0.26} {1u+tramp*0.265} {vin_v*0.265} {1u+tramp*0.27} {vin_v*0.27}
+ {1u+tramp*0.275} {vin_v*0.275} {1u+tramp*0.28} {vin_v*0.28} {1u+tramp*0.285} {vin_v*0.285} {1u+tramp*0.29} {vin_v*0.29} {1u+tramp*0.295} {vin_v*0.295}
+ {1u+tramp*0.3} {vin_v*0.3} {1u+tramp*0.305} {vin_v*0.305} {1u+tramp*0.31} {vin_v*0.31} {1u+tramp*0.315} {vin_v*0.315} {1u+tramp*0.32} {vin_v*0.32}
+ {1u+tramp*0.325} {vin_v*0.325} {1u+tramp*0.33} {vin_v*0.33} {1u+tramp*0.335} {vin_v*0.335} {1u+tramp*0.34} {vin_v*0.34} {1u+tramp*0.345} {vin_v*0.345}
+ {1u+tramp*0.35} {vin_v*0.35} {1u+tramp*0.355} {vin_v*0.355} {1u+tramp*0.36} {vin_v*0.36} {1u+tramp*0.365} {vin_v*0.365} {1u+tramp*0.37} {vin_v*0.37}
+ {1u+tramp*0.375} {vin_v*0.375} {1u+tramp*0.38} {vin_v*0.38} {1u+tramp*0.385} {vin_v*0.385} {1u+tramp*0.39} {vin_v*0.39} {1u+tramp*0.395} {vin_v*0.395}
+ {1u+tramp*0.4} {vin_v*0.4} {1u+tramp*0.405} {vin_v*0.405} {1u+tramp*0.41} {vin_v*0.41} {1u+tramp*0.415} {vin_v*0.415} {1u+tramp*0.42} {vin_v*0.42}
+ {1u+tramp*0.425} {vin_v*0.425} {1u+tramp*0.43} {vin_v*0.43} {1u+tramp*0.435} {vin_v*0.435} {1u+tramp*0.44} {vin_v*0.44} {1u+tramp*0.445} {vin_v*0.445}
+ {1u+tramp*0.45} {vin_v*0.45} {1u+tramp*0.455} {vin_v*0.455} {1u+tramp*0.46} {vin_v*0.46} {1u+tramp*0.465} {vin_v*0.465} {1u+tramp*0.47} {vin_v*0.47}
+ {1u+tramp*0.475} {vin_v*0.475} {1u+tramp*0.48} {vin_v*0.48} {1u+tramp*0.485} {vin_v*0.485} {1u+tramp*0.49} {vin_v*0.49} {1u+tramp*0.495} {vin_v*0.495}
+ {1u+tramp*0.5} {vin_v*0.5} {1u+tramp*0.505} {vin_v*0.505} {1u+tramp*0.51} {vin_v*0.51} {1u+tramp*0.515} {vin_v*0.515} {1u+tramp*0.52} {vin_v*0.52}
+ {1u+tramp*0.525} {vin_v*0.525} {1u+tramp*0.53} {vin_v*0.53} {1u+tramp*0.535} {vin_v*0.535} {1u+tramp*0.54} {vin_v*0.54} {1u+tramp*0.545} {vin_v*0.545}
+ {1u+tramp*0.55} {vin_v*0.55} {1u+tramp*0.555} {vin_v*0.555} {1u+tramp*0.56} {vin_v*0.56} {1u+tramp*0.565} {vin_v*0.565} {1u+tramp*0.57} {vin_v*0.57}
+ {1u+tramp*0.575} {vin_v*0.575} {1u+tramp*0.58} {vin_v*0.58} {1u+tramp*0.585} {vin_v*0.585} {1u+tramp*0.59} {vin_v*0.59} {1u+tramp*0.595} {vin_v*0.595}
+ {1u+tramp*0.6} {vin_v*0.6} {1u+tramp*0.605} {vin_v*0.605} {1u+tramp*0.61} {vin_v*0.61} {1u+tramp*0.615} {vin_v*0.615} {1u+tramp*0.62} {vin_v*0.62}
+ {1u+tramp*0.625} {vin_v*0.625} {1u+tramp*0.63} {vin_v*0.63} {1u+tramp*0.635} {vin_v*0.635} {1u+tramp*0.64} {vin_v*0.64} {1u+tramp*0.645} {vin_v*0.645}
+ {1u+tramp*0.65} {vin_v*0.65} {1u+tramp*0.655} {vin_v*0.655} {1u+tramp*0.66} {vin_v*0.66} {1u+tramp*0.665} {vin_v*0.665} {1u+tramp*0.67} {vin_v*0.67}
+ {1u+tramp*0.675} {vin_v*0.675} {1u+tramp*0.68} {vin_v*0.68} {1u+tramp*0.685} {vin_v*0.685} {1u+tramp*0.69} {vin_v*0.69} {1u+tramp*0.695} {vin_v*0.695}
+ {1u+tramp*0.7} {vin_v*0.7} {1u+tramp*0.705} {vin_v*0.705} {1u+tramp*0.71} {vin_v*0.71} {1u+tramp*0.715} {vin_v*0.715} {1u+tramp*0.72} {vin_v*0.72}
+ {1u+tramp*0.725} {vin_v*0.725} {1u+tramp*0.73} {vin_v*0.73} {1u+tramp*0.735} {vin_v*0.735} {1u+tramp*0.74} {vin_v*0.74} {1u+tramp*0.745} {vin_v*0.745}
+ {1u+tramp*0.75} {vin_v*0.75} {1u+tramp*0.755} {vin_v*0.755} {1u+tramp*0.76} {vin_v*0.76} {1u+tramp*0.765} {vin_v*0.765} {1u+tramp*0.77} {vin_v*0.77}
+ {1u+tramp*0.775} {vin_v*0.775} {1u+tramp*0.78} {vin_v*0.78} {1u+tramp*0.785} {vin_v*0.785} {1u+tramp*0.79} {vin_v*0.79} {1u+tramp*0.795} {vin_v*0.795}
+ {1u+tramp*0.8} {vin_v*0.8} {1u+tramp*0.805} {vin_v*0.805} {1u+tramp*0.81} {vin_v*0.81} {1u+tramp*0.815} {vin_v*0.815} {1u+tramp*0.82} {vin_v*0.82}
+ {1u+tramp*0.825} {vin_v*0.825} {1u+tramp*0.83} {vin_v*0.83} {1u+tramp*0.835} {vin_v*0.835} {1u+tramp*0.84} {vin_v*0.84} {1u+tramp*0.845} {vin_v*0.845}
+ {1u+tramp*0.85} {vin_v*0.85} {1u+tramp*0.855} {vin_v*0.855} {1u+tramp*0.86} {vin_v*0.86} {1u+tramp*0.865} {vin_v*0.865} {1u+tramp*0.87} {vin_v*0.87}
+ {1u+tramp*0.875} {vin_v*0.875} {1u+tramp*0.88} {vin_v*0.88} {1u+tramp*0.885} {vin_v*0.885} {1u+tramp*0.89} {vin_v*0.89} {1u+tramp*0.895} {vin_v*0.895}
+ {1u+tramp*0.9} {vin_v*0.9} {1u+tramp*0.905} {vin_v*0.905} {1u+tramp*0.91} {vin_v*0.91} {1u+tramp*0.915} {vin_v*0.915} {1u+tramp*0.92} {vin_v*0.92}
+ {1u+tramp*0.925} {vin_v*0.925} {1u+tramp*0.93} {vin_v*0.93} {1u+tramp*0.935} {vin_v*0.935} {1u+tramp*0.94} {vin_v*0.94} {1u+tramp*0.945} {vin_v*0.945}
+ {1u+tramp*0.95} {vin_v*0.95} {1u+tramp*0.955} {vin_v*0.955} {1u+tramp*0.96} {vin_v*0.96} {1u+tramp*0.965} {vin_v*0.965} {1u+tramp*0.97} {vin_v*0.97}
+ {1u+tramp*0.975} {vin_v*0.975} {1u+tramp*0.98} {vin_v*0.98} {1u+tramp*0.985} {vin_v*0.985} {1u+tramp*0.99} {vin_v*0.99} {1u+tramp*0.995} {vin_v*0.995}
+ {1u+tramp*1} {vin_v*1}
+ )
vvdig vdig 0 pwl(0 0 {tdig} 0 {tdig+10u} {vdig_v})
vdrive drive 0 pwl(0 0 {trise} 0 {trise+10n} {vdig_v} {tfall} {vdig_v} {tfall+10n} 0)

* the regulated output, at 1.2 V as it stands before VDIG
vvout vout 0 1.2

* the seven instances of yl_ldo, each driven through the pin's 1 kOhm, loading the divider's gates
rmode drive mode 1k
rtrim0 drive trim0 1k
rtrim1 drive trim1 1k
rtrim2 drive trim2 1k
rtrim3 drive trim3 1k
rtrim4 drive trim4 1k
rmid drive mid 1k
xls_mode vin 0 vdig mode sel25 sel12 yl_level_shifter
xls_t0 vin 0 vdig trim0 tr0 tr0_b yl_level_shifter
xls_t1 vin 0 vdig trim1 tr1 tr1_b yl_level_shifter
xls_t2 vin 0 vdig trim2 tr2 tr2_b yl_level_shifter
xls_t3 vin 0 vdig trim3 tr3 tr3_b yl_level_shifter
xls_t4 vin 0 vdig trim4 tr4 tr4_b yl_level_shifter
xls_mid vin 0 vdig mid mid_on mid_off yl_level_shifter
xdiv vin 0 vout sel25 mid_on mid_off tr0 tr0_b tr1 tr1_b tr2 tr2_b tr3 tr3_b tr4 tr4_b fb det yl_divider

.control
set num_threads=1

* the kit bins its devices correctly only in hsa mode
set mode_ok = 0
if $?ngbehavior
  strcmp mode_cmp $ngbehavior "hsa"
  if $mode_cmp = 0
    set mode_ok = 1
  end
end
if $mode_ok = 0
  echo "error: set ngbehavior=hsa in .spiceinit for the sky130 models"
  quit 1
end

set outputs = ( sel25 mid_on tr0 tr1 tr2 tr3 tr4 )
set complements = ( sel12 mid_off tr0_b tr1_b tr2_b tr3_b tr4_b )
set out_list = ( )
set outb_list = ( )
set delay_list = ( )
set current_list = ( )
set rail_list = ( )

foreach ramp 1e-7 1e-6 1e-5 2e-4 1e-2
  alterparam tramp = $ramp
  reset
  save vin vdig drive mode sel25 sel12 mid_on mid_off tr0 tr0_b tr1 tr1_b tr2 tr2_b tr3 tr3_b tr4 tr4_b
  save vvin#branch vvdig#branch
  tran $&tstep $&tstop

  * a measure that fails keeps its marker
  let out_nv = 1e30
  let outb_nv = 1e30
  let delay = 1e30
  let rail = 1e30
  let mid_in = vdig_v / 2
  let mid_out = vin_v / 2
  let high_probe = tfall - 1u
  let low_probe = tstop - 1u

  * without vdig: every output from the ramp's end to VDIG
  let highest = 0
  let lowest = vin_v
  foreach node $outputs
    let peak = 1e30
    meas tran peak max v($node) from=$&ramp_end to=$&tdig
    if peak > highest
      let highest = peak
    end
  end
  foreach node $complements
    let floor = -1e30
    meas tran floor min v($node) from=$&ramp_end to=$&tdig
    if floor < lowest
      let lowest = floor
    end
  end
  let out_nv = highest
  let outb_nv = lowest

  * delays from the pin, and rails while high and after the fall
  let slowest = 0
  let worst_rail = 0
  let t_from_rise = trise - 1u
  let t_from_fall = tfall - 1u
  let index = 0
  foreach node $outputs
    set complement = $complements[$&index]
    let index = index + 1
    let d1 = 1e30
    let d2 = 1e30
    let d3 = 1e30
    let d4 = 1e30
    meas tran d1 trig v(mode) val=$&mid_in rise=1 td=$&t_from_rise targ v($node) val=$&mid_out rise=1 td=$&t_from_rise
    meas tran d2 trig v(mode) val=$&mid_in rise=1 td=$&t_from_rise targ v($complement) val=$&mid_out fall=1 td=$&t_from_rise
    meas tran d3 trig v(mode) val=$&mid_in fall=1 td=$&t_from_fall targ v($node) val=$&mid_out fall=1 td=$&t_from_fall
    meas tran d4 trig v(mode) val=$&mid_in fall=1 td=$&t_from_fall targ v($complement) val=$&mid_out rise=1 td=$&t_from_fall
    compose node_delays values $&d1 $&d2 $&d3 $&d4
    if vecmax(node_delays) > slowest
      let slowest = vecmax(node_delays)
    end
    let r1 = 1e30
    let r2 = 1e30
    let r3 = 1e30
    let r4 = 1e30
    meas tran r1 find v($node) at=$&high_probe
    meas tran r2 find v($complement) at=$&high_probe
    meas tran r3 find v($node) at=$&low_probe
    meas tran r4 find v($complement) at=$&low_probe
    let e1 = vin_v - r1
    let e4 = vin_v - r4
    compose node_rails values $&e1 $&r2 $&r3 $&e4
    if vecmax(abs(node_rails)) > worst_rail
      let worst_rail = vecmax(abs(node_rails))
    end
  end
  let delay = slowest
  let rail = worst_rail

  * static current of one cell, inputs high and then low
  let ivin_hi = 1e30
  let ivdig_hi = 1e30
  let ivin_lo = 1e30
  let ivdig_lo = 1e30
  meas tran ivin_hi find i(vvin) at=$&high_probe
  meas tran ivdig_hi find i(vvdig) at=$&high_probe
  meas tran ivin_lo find i(vvin) at=$&low_probe
  meas tran ivdig_lo find i(vvdig) at=$&low_probe

  foreach name out_nv outb_nv delay rail ivin_hi ivdig_hi ivin_lo ivdig_lo
    let probe = abs($name)
    if probe > 1e29
      echo "error: $name could not be measured with a $ramp s supply ramp"
      quit 1
    end
  end

  let istatic_hi = (abs(ivin_hi) + abs(ivdig_hi)) / 7
  let istatic_lo = (abs(ivin_lo) + abs(ivdig_lo)) / 7
  echo "ramp $ramp s: highest output $&out_nv V, lowest complement $&outb_nv V before VDIG"
  set out_list = ( $out_list $&out_nv )
  set outb_list = ( $outb_list $&outb_nv )
  set delay_list = ( $delay_list $&delay )
  set current_list = ( $current_list $&istatic_hi $&istatic_lo )
  set rail_list = ( $rail_list $&rail )
end

* worst of the ramps
compose out_all values $out_list
compose outb_all values $outb_list
compose delay_all values $delay_list
compose current_all values $current_list
compose rail_all values $rail_list
let delay_ns = vecmax(delay_all) * 1e9
let out_without_vdig_v = vecmax(out_all)
let outb_without_vdig_v = vecmin(outb_all)
let istatic_ua = vecmax(current_all) * 1e6
let rail_error_v = vecmax(rail_all)
echo "delay_ns = $&delay_ns"
echo "out_without_vdig_v = $&out_without_vdig_v"
echo "outb_without_vdig_v = $&outb_without_vdig_v"
echo "istatic_ua = $&istatic_ua"
echo "rail_error_v = $&rail_error_v"
quit 0
.endc
.end
