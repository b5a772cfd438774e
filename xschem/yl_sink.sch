v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference follower: VREF across a poly resistor sets 4 uA, flat over temperature} 0 -520 0 0 0.25 0.25 {}
T {gated 12x mirror: 48 uA into the sink diode only while DISCH is high} 0 -120 0 0 0.25 0.25 {}
T {sink: 800 fingers against one, 30 to 60 mA over corners; L = 0.8 um keeps the idle leakage near 0.2 uA at ff, 125 C} 900 -120 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -300 -570 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -540 0 0 {name=p3 lab=VOUT}
C {devices/ipin.sym} -300 -510 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} -300 -480 0 0 {name=p5 lab=IBS}
C {devices/ipin.sym} -300 -450 0 0 {name=p6 lab=DISCH}
C {devices/opin.sym} -300 -420 0 0 {name=p7 lab=ILIM}
T {bias diode for the amplifier tail} 60 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -440 0 0 {name=M1 W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l1 lab=IBS}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l2 lab=VIN}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l4 lab=IBS}
T {tail, 2.5 uA} 260 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -440 0 0 {name=M2 W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l5 lab=IBS}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l6 lab=VIN}
C {devices/lab_pin.sym} 220 -440 0 1 {name=l7 lab=VIN}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l8 lab=atail}
T {input pair, long for offset; bodies on VIN so the body effect holds M4 out of triode above the follower's gate} 460 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -440 0 0 {name=M3 W=20 L=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l9 lab=VREF}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l10 lab=atail}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l11 lab=VIN}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l12 lab=amir}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -440 0 0 {name=M4 W=20 L=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l13 lab=vres}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l14 lab=atail}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l15 lab=VIN}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l16 lab=aout}
T {mirror load} 460 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -300 0 0 {name=M5 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l17 lab=amir}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l18 lab=amir}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -300 0 0 {name=M6 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l21 lab=amir}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l22 lab=aout}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l24 lab=VSS}
T {dominant pole of the follower loop} 860 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l25 lab=aout}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l26 lab=VSS}
T {follower, 4 uA} 860 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -440 0 0 {name=M7 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 -440 0 0 {name=l27 lab=aout}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l28 lab=iref}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l30 lab=vres}
T {150 kOhm: 0.6 V / 4 uA} 1060 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -440 0 0 {name=R1 W=1.41 L=649.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -470 0 0 {name=l31 lab=vres}
C {devices/lab_pin.sym} 1000 -410 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 980 -440 0 0 {name=l33 lab=VSS}
T {copy of the follower at half its density: VREF across 300 kOhm, 2 uA drawn from the driver's limiter reference} 1260 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -440 0 0 {name=M16 W=5 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l161 lab=aout}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l162 lab=ILIM}
C {devices/lab_pin.sym} 1220 -440 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l164 lab=vlim}
C {sky130_fd_pr/res_high_po.sym} 1400 -440 0 0 {name=R2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -470 0 0 {name=l165 lab=vlim}
C {devices/lab_pin.sym} 1400 -410 0 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 1380 -440 0 0 {name=l167 lab=VSS}
T {reference diode} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -40 0 0 {name=M8 W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l34 lab=iref}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l35 lab=VIN}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l36 lab=VIN}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l37 lab=iref}
T {12 fingers, 48 uA} 260 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -40 0 0 {name=M9 W=120 L=1 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l38 lab=iref}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l39 lab=VIN}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l40 lab=VIN}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l41 lab=msrc}
T {switch, opens the mirror when idle} 460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -40 0 0 {name=M10 W=20 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l42 lab=dischb}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l43 lab=msrc}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l44 lab=VIN}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l45 lab=sgate}
T {holds the sink gate at VSS when idle} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 110 0 0 {name=M11 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 110 0 0 {name=l46 lab=dischb}
C {devices/lab_pin.sym} 420 80 0 1 {name=l47 lab=sgate}
C {devices/lab_pin.sym} 420 110 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 420 140 0 1 {name=l49 lab=VSS}
T {inverter} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 110 0 0 {name=M12 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 110 0 0 {name=l50 lab=DISCH}
C {devices/lab_pin.sym} 20 80 0 1 {name=l51 lab=VIN}
C {devices/lab_pin.sym} 20 110 0 1 {name=l52 lab=VIN}
C {devices/lab_pin.sym} 20 140 0 1 {name=l53 lab=dischb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 220 0 0 {name=l54 lab=DISCH}
C {devices/lab_pin.sym} 20 190 0 1 {name=l55 lab=dischb}
C {devices/lab_pin.sym} 20 220 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l57 lab=VSS}
T {sink diode, one finger of the sink} 660 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -40 0 0 {name=M14 W=5 L=0.8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l58 lab=sgate}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l59 lab=sgate}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -40 0 0 {name=M15 W=4000 L=0.8 nf=800 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 -40 0 0 {name=l62 lab=sgate}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l63 lab=VOUT}
C {devices/lab_pin.sym} 920 -40 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l65 lab=VSS}
T {wire load estimates} 1100 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 -20 0 0 {name=C2 m=1 value=60f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 -50 0 0 {name=l66 lab=sgate}
C {devices/lab_pin.sym} 1100 10 0 0 {name=l67 lab=VSS}
C {devices/capa.sym} 1200 -20 0 0 {name=C3 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 -50 0 0 {name=l68 lab=msrc}
C {devices/lab_pin.sym} 1200 10 0 0 {name=l69 lab=VSS}
C {devices/capa.sym} 1300 -20 0 0 {name=C4 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1300 -50 0 0 {name=l70 lab=dischb}
C {devices/lab_pin.sym} 1300 10 0 0 {name=l71 lab=VSS}
C {devices/capa.sym} 1400 -20 0 0 {name=C5 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 -50 0 0 {name=l72 lab=aout}
C {devices/lab_pin.sym} 1400 10 0 0 {name=l73 lab=VSS}
C {devices/capa.sym} 1500 -20 0 0 {name=C6 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1500 -50 0 0 {name=l74 lab=iref}
C {devices/lab_pin.sym} 1500 10 0 0 {name=l75 lab=VSS}
C {devices/capa.sym} 1600 -20 0 0 {name=C7 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 -50 0 0 {name=l76 lab=vlim}
C {devices/lab_pin.sym} 1600 10 0 0 {name=l77 lab=VSS}
C {devices/capa.sym} 1700 -20 0 0 {name=C8 m=1 value=60f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l78 lab=ILIM}
C {devices/lab_pin.sym} 1700 10 0 0 {name=l79 lab=VSS}
