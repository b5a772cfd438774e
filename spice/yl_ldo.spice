* yl_ldo: the regulator macro

* FBD/FBC and VSNK are the loop and sink nodes, joined in yl_ldo below
.subckt yl_ldo_open VIN VSS VOUT VREF MODE MID TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDIG FBD FBC VSNK
xbias VIN VSS VOUT ibc ibs yl_bias
xcore VIN VSS VREF FBC det ibc gate disch ilim yl_core
xpass VIN gate VOUT yl_pass
xdiv VIN VSS VOUT sel25 mid_on mid_off tr0 tr0_b tr1 tr1_b tr2 tr2_b tr3 tr3_b tr4 tr4_b FBD det yl_divider
xsink VIN VSS VSNK VREF ibs disch ilim yl_sink

* level shifters, low while VDIG is absent
xls_mode VIN VSS VDIG MODE sel25 sel12 yl_level_shifter
xls_mid VIN VSS VDIG MID mid_on mid_off yl_level_shifter
xls_t0 VIN VSS VDIG TRIM0 tr0 tr0_b yl_level_shifter
xls_t1 VIN VSS VDIG TRIM1 tr1 tr1_b yl_level_shifter
xls_t2 VIN VSS VDIG TRIM2 tr2 tr2_b yl_level_shifter
xls_t3 VIN VSS VDIG TRIM3 tr3 tr3_b yl_level_shifter
xls_t4 VIN VSS VDIG TRIM4 tr4 tr4_b yl_level_shifter
.ends

.subckt yl_ldo VIN VSS VOUT VREF MODE MID TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDIG
xldo VIN VSS VOUT VREF MODE MID TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDIG fb fb VOUT yl_ldo_open
.ends
