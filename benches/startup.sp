* yanlin start-up from a supply ramp of tramp, with VDIG tdig late; MODE follows VDIG high
.include spice/yl_ldo.spice
.include benches/board.spice
.param esr=0.05 tramp=1u tdig=0 from_ramp_end=0

* tdig counts from the start of the ramp, or from its end where from_ramp_end is 1
* the ramp has a point every 1/200 of its length (python3 -m yanlin.ramp vin vin 1u tramp vdd)
vin vin 0 pwl(
+ 0 0 1u 0 {1u+tramp*0.005} {vdd*0.005} {1u+tramp*0.01} {vdd*0.01} {1u+tramp*0.015} {vdd*0.015} {1u+tramp*0.02} {vdd*0.02}
+ {1u+tramp*0.025} {vdd*0.025} {1u+tramp*0.03} {vdd*0.03} {1u+tramp*0.035} {vdd*0.035} {1u+tramp*0.04} {vdd*0.04} {1u+tramp*0.045} {vdd*0.045}
+ {1u+tramp*0.05} {vdd*0.05} {1u+tramp*0.055} {vdd*0.055} {1u+tramp*0.06} {vdd*0.06} {1u+tramp*0.065} {vdd*0.065} {1u+tramp*0.07} {vdd*0.07}
+ {1u+tramp*0.075} {vdd*0.075} {1u+tramp*0.08} {vdd*0.08} {1u+tramp*0.085} {vdd*0.085} {1u+tramp*0.09} {vdd*0.09} {1u+tramp*0.095} {vdd*0.095}
+ {1u+tramp*0.1} {vdd*0.1} {1u+tramp*0.105} {vdd*0.105} {1u+tramp*0.11} {vdd*0.11} {1u+tramp*0.115} {vdd*0.115} {1u+tramp*0.12} {vdd*0.12}
+ {1u+tramp*0.125} {vdd*0.125} {1u+tramp*0.13} {vdd*0.13} {1u+tramp*0.135} {vdd*0.135} {1u+tramp*0.14} {vdd*0.14} {1u+tramp*0.145} {vdd*0.145}
+ {1u+tramp*0.15} {vdd*0.15} {1u+tramp*0.155} {vdd*0.155} {1u+tramp*0.16} {vdd*0.16} {1u+tramp*0.165} {vdd*0.165} {1u+tramp*0.17} {vdd*0.17}
+ {1u+tramp*0.175} {vdd*0.175} {1u+tramp*0.18} {vdd*0.18} {1u+tramp*0.185} {vdd*0.185} {1u+tramp*0.19} {vdd*0.19} {1u+tramp*0.195} {vdd*0.195}
+ {1u+tramp*0.2} {vdd*0.2} {1u+tramp*0.205} {vdd*0.205} {1u+tramp*0.21} {vdd*0.21} {1u+tramp*0.215} {vdd*0.215} {1u+tramp*0.22} {vdd*0.22}
+ {1u+tramp*0.225} {vdd*0.225} {1u+tramp*0.23} {vdd*0.23} {1u+tramp*0.235} {vdd*0.235} {1u+tramp*0.24} {vdd*0.24} {1u+tramp*0.245} {vdd*0.245}
+ {1u+tramp*0.25} {vdd*0.25} {1u+tramp*0.255} {vdd*0.255} {1u+tramp*0.26} {vdd*0.26} {1u+tramp*0.265} {vdd*0.265} {1u+tramp*0.27} {vdd*0.27}
+ {1u+tramp*0.275} {vdd*0.275} {1u+tramp*0.28} {vdd*0.28} {1u+tramp*0.285} {vdd*0.285} {1u+tramp*0.29} {vdd*0.29} {1u+tramp*0.295} {vdd*0.295}
+ {1u+tramp*0.3} {vdd*0.3} {1u+tramp*0.305} {vdd*0.305} {1u+tramp*0.31} {vdd*0.31} {1u+tramp*0.315} {vdd*0.315} {1u+tramp*0.32} {vdd*0.32}
+ {1u+tramp*0.325} {vdd*0.325} {1u+tramp*0.33} {vdd*0.33} {1u+tramp*0.335} {vdd*0.335} {1u+tramp*0.34} {vdd*0.34} {1u+tramp*0.345} {vdd*0.345}
+ {1u+tramp*0.35} {vdd*0.35} {1u+tramp*0.355} {vdd*0.355} {1u+tramp*0.36} {vdd*0.36} {1u+tramp*0.365} {vdd*0.365} {1u+tramp*0.37} {vdd*0.37}
+ {1u+tramp*0.375} {vdd*0.375} {1u+tramp*0.38} {vdd*0.38} {1u+tramp*0.385} {vdd*0.385} {1u+tramp*0.39} {vdd*0.39} {1u+tramp*0.395} {vdd*0.395}
+ {1u+tramp*0.4} {vdd*0.4} {1u+tramp*0.405} {vdd*0.405} {1u+tramp*0.41} {vdd*0.41} {1u+tramp*0.415} {vdd*0.415} {1u+tramp*0.42} {vdd*0.42}
+ {1u+tramp*0.425} {vdd*0.425} {1u+tramp*0.43} {vdd*0.43} {1u+tramp*0.435} {vdd*0.435} {1u+tramp*0.44} {vdd*0.44} {1u+tramp*0.445} {vdd*0.445}
+ {1u+tramp*0.45} {vdd*0.45} {1u+tramp*0.455} {vdd*0.455} {1u+tramp*0.46} {vdd*0.46} {1u+tramp*0.465} {vdd*0.465} {1u+tramp*0.47} {vdd*0.47}
+ {1u+tramp*0.475} {vdd*0.475} {1u+tramp*0.48} {vdd*0.48} {1u+tramp*0.485} {vdd*0.485} {1u+tramp*0.49} {vdd*0.49} {1u+tramp*0.495} {vdd*0.495}
+ {1u+tramp*0.5} {vdd*0.5} {1u+tramp*0.505} {vdd*0.505} {1u+tramp*0.51} {vdd*0.51} {1u+tramp*0.515} {vdd*0.515} {1u+tramp*0.52} {vdd*0.52}
+ {1u+tramp*0.525} {vdd*0.525} {1u+tramp*0.53} {vdd*0.53} {1u+tramp*0.535} {vdd*0.535} {1u+tramp*0.54} {vdd*0.54} {1u+tramp*0.545} {vdd*0.545}
+ {1u+tramp*0.55} {vdd*0.55} {1u+tramp*0.555} {vdd*0.555} {1u+tramp*0.56} {vdd*0.56} {1u+tramp*0.565} {vdd*0.565} {1u+tramp*0.57} {vdd*0.57}
+ {1u+tramp*0.575} {vdd*0.575} {1u+tramp*0.58} {vdd*0.58} {1u+tramp*0.585} {vdd*0.585} {1u+tramp*0.59} {vdd*0.59} {1u+tramp*0.595} {vdd*0.595}
+ {1u+tramp*0.6} {vdd*0.6} {1u+tramp*0.605} {vdd*0.605} {1u+tramp*0.61} {vdd*0.61} {1u+tramp*0.615} {vdd*0.615} {1u+tramp*0.62} {vdd*0.62}
+ {1u+tramp*0.625} {vdd*0.625} {1u+tramp*0.63} {vdd*0.63} {1u+tramp*0.635} {vdd*0.635} {1u+tramp*0.64} {vdd*0.64} {1u+tramp*0.645} {vdd*0.645}
+ {1u+tramp*0.65} {vdd*0.65} {1u+tramp*0.655} {vdd*0.655} {1u+tramp*0.66} {vdd*0.66} {1u+tramp*0.665} {vdd*0.665} {1u+tramp*0.67} {vdd*0.67}
+ {1u+tramp*0.675} {vdd*0.675} {1u+tramp*0.68} {vdd*0.68} {1u+tramp*0.685} {vdd*0.685} {1u+tramp*0.69} {vdd*0.69} {1u+tramp*0.695} {vdd*0.695}
+ {1u+tramp*0.7} {vdd*0.7} {1u+tramp*0.705} {vdd*0.705} {1u+tramp*0.71} {vdd*0.71} {1u+tramp*0.715} {vdd*0.715} {1u+tramp*0.72} {vdd*0.72}
+ {1u+tramp*0.725} {vdd*0.725} {1u+tramp*0.73} {vdd*0.73} {1u+tramp*0.735} {vdd*0.735} {1u+tramp*0.74} {vdd*0.74} {1u+tramp*0.745} {vdd*0.745}
+ {1u+tramp*0.75} {vdd*0.75} {1u+tramp*0.755} {vdd*0.755} {1u+tramp*0.76} {vdd*0.76} {1u+tramp*0.765} {vdd*0.765} {1u+tramp*0.77} {vdd*0.77}
+ {1u+tramp*0.775} {vdd*0.775} {1u+tramp*0.78} {vdd*0.78} {1u+tramp*0.785} {vdd*0.785} {1u+tramp*0.79} {vdd*0.79} {1u+tramp*0.795} {vdd*0.795}
+ {1u+tramp*0.8} {vdd*0.8} {1u+tramp*0.805} {vdd*0.805} {1u+tramp*0.81} {vdd*0.81} {1u+tramp*0.815} {vdd*0.815} {1u+tramp*0.82} {vdd*0.82}
+ {1u+tramp*0.825} {vdd*0.825} {1u+tramp*0.83} {vdd*0.83} {1u+tramp*0.835} {vdd*0.835} {1u+tramp*0.84} {vdd*0.84} {1u+tramp*0.845} {vdd*0.845}
+ {1u+tramp*0.85} {vdd*0.85} {1u+tramp*0.855} {vdd*0.855} {1u+tramp*0.86} {vdd*0.86} {1u+tramp*0.865} {vdd*0.865} {1u+tramp*0.87} {vdd*0.87}
+ {1u+tramp*0.875} {vdd*0.875} {1u+tramp*0.88} {vdd*0.88} {1u+tramp*0.885} {vdd*0.885} {1u+tramp*0.89} {vdd*0.89} {1u+tramp*0.895} {vdd*0.895}
+ {1u+tramp*0.9} {vdd*0.9} {1u+tramp*0.905} {vdd*0.905} {1u+tramp*0.91} {vdd*0.91} {1u+tramp*0.915} {vdd*0.915} {1u+tramp*0.92} {vdd*0.92}
+ {1u+tramp*0.925} {vdd*0.925} {1u+tramp*0.93} {vdd*0.93} {1u+tramp*0.935} {vdd*0.935} {1u+tramp*0.94} {vdd*0.94} {1u+tramp*0.945} {vdd*0.945}
+ {1u+tramp*0.95} {vdd*0.95} {1u+tramp*0.955} {vdd*0.955} {1u+tramp*0.96} {vdd*0.96} {1u+tramp*0.965} {vdd*0.965} {1u+tramp*0.97} {vdd*0.97}
+ {1u+tramp*0.975} {vdd*0.975} {1u+tramp*0.98} {vdd*0.98} {1u+tramp*0.985} {vdd*0.985} {1u+tramp*0.99} {vdd*0.99} {1u+tramp*0.995} {vdd*0.995}
+ {1u+tramp*1} {vdd*1}
+ )
vdig vdig 0 pwl(0 0 {1u+tdig+from_ramp_end*tramp} 0 {11u+tdig+from_ramp_end*tramp} {vdig})
* marks the runs that must read the output before VDIG
vrequest request 0 {from_ramp_end}
rrequest request 0 1meg
xboard vin vout vdig vdig 0 0 0 0 0 0 fb fb vout yl_board
* runs that read the output before VDIG stop 300 us after VDIG, which the 2.5 V level needs;
* the others stop at least 800 us after both VDIG and the ramp's end, for the final level
.tran {max(0.2u, tramp/1000)} {0.8m-0.5m*from_ramp_end+tramp+tdig}

.control
save v(vout) v(vin) v(vdig) v(request) @r.xboard.xdut.xbias.xr1.rbody[i]
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout) v(vin) v(vdig) v(request) @r.xboard.xdut.xbias.xr1.rbody[i]
.endc
.end
