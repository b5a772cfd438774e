* yl_ldo_top: the regulator with its serial trim register

.subckt yl_ldo_top VIN VSS VOUT VREF MODE MID VDIG SCLK SDI SLOAD RST_N SDO
* DRIFT[2:0] is held for the divider's drift units, which are not built yet, and drives nothing
xtrim VDIG VSS SCLK SDI SLOAD RST_N SDO drift2 drift1 drift0 trim4 trim3 trim2 trim1 trim0 yl_trim
xldo VIN VSS VOUT VREF MODE MID trim4 trim3 trim2 trim1 trim0 VDIG yl_ldo
.ends
