* the board around yl_ldo: reference, pin drivers' source resistance, output capacitor
* FBD/FBC and VSNK are joined by the deck unless it probes them
.subckt yl_board VIN VOUT VDIG MODE_DRV MID_DRV TRIM4_DRV TRIM3_DRV TRIM2_DRV TRIM1_DRV TRIM0_DRV FBD FBC VSNK
vref_src vref_drv 0 0.6
rref vref_drv vref 1k
rmode MODE_DRV mode 1k
rmid MID_DRV mid 1k
rtrim4 TRIM4_DRV trim4 1k
rtrim3 TRIM3_DRV trim3 1k
rtrim2 TRIM2_DRV trim2 1k
rtrim1 TRIM1_DRV trim1 1k
rtrim0 TRIM0_DRV trim0 1k
xdut VIN 0 VOUT vref mode mid trim4 trim3 trim2 trim1 trim0 VDIG FBD FBC VSNK yl_ldo_open
cout VOUT esr_node 1u
resr esr_node 0 {esr}
.ends
