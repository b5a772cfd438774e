* the board around yl_ldo_top: reference, pin drivers' source resistance, output capacitor
.subckt yl_board_top VIN VOUT VDIG MODE_DRV MID_DRV SCLK_DRV SDI_DRV SLOAD_DRV RST_N_DRV SDO
vref_src vref_drv 0 0.6
rref vref_drv vref 1k
rmode MODE_DRV mode 1k
rmid MID_DRV mid 1k
rsclk SCLK_DRV sclk 1k
rsdi SDI_DRV sdi 1k
rsload SLOAD_DRV sload 1k
rrst_n RST_N_DRV rst_n 1k
xdut VIN 0 VOUT vref mode mid VDIG sclk sdi sload rst_n SDO yl_ldo_top
cout VOUT esr_node 1u
resr esr_node 0 {esr}
.ends
