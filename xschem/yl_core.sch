v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias from the 5 uA of yl_bias} 0 -200 0 0 0.25 0.25 {}
T {folded-cascode OTA, gain set by the load resistor} 0 300 0 0 0.25 0.25 {}
T {gate driver} 0 1300 0 0 0.25 0.25 {}
T {overshoot detector} 0 1800 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=FB}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=DET}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=IBC}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=GATE}
C {devices/opin.sym} -400 -90 0 0 {name=p8 lab=DISCH}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=ILIM}
T {unit diode, 5 uA from yl bias} 60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=M1 W=50 L=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1g lab=IBC}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l1b lab=VSS}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1d lab=IBC}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l1s lab=VSS}
T {feeds the pmos diode} 360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -100 0 0 {name=M2 W=50 L=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l2g lab=IBC}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l2b lab=VSS}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l2d lab=pc}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l2s lab=VSS}
T {pmos unit diode, 5 uA} 660 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=M3 W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l3g lab=pc}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l3b lab=VIN}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l3s lab=VIN}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l3d lab=pc}
T {2.5 uA for the cascode bias} 960 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -100 0 0 {name=M4 W=5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l4g lab=pc}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l4b lab=VIN}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l4s lab=VIN}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l4d lab=ncas}
T {weak diode sets the nmos cascode gate} 1260 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -100 0 0 {name=M5 W=1.5 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l5g lab=ncas}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l5b lab=VSS}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l5d lab=ncas}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l5s lab=VSS}
T {weak diode sets the pmos cascode gate} 1560 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -100 0 0 {name=M6 W=1 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l6g lab=vpc}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l6b lab=VIN}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l6s lab=VIN}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l6d lab=vpc}
T {1 uA} 1860 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -100 0 0 {name=M7 W=10 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l7g lab=IBC}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l7b lab=VSS}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l7d lab=vpc}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l7s lab=VSS}
T {tail, 40 uA} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M8 W=80 L=2 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l8g lab=pc}
C {devices/lab_pin.sym} 20 400 0 1 {name=l8b lab=VIN}
C {devices/lab_pin.sym} 20 370 0 1 {name=l8s lab=VIN}
C {devices/lab_pin.sym} 20 430 0 1 {name=l8d lab=tail}
T {input pair, 720 um2 each for offset} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 400 0 0 {name=M9 W=240 L=3 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 400 0 0 {name=l9g lab=VREF}
C {devices/lab_pin.sym} 320 400 0 1 {name=l9b lab=tail}
C {devices/lab_pin.sym} 320 370 0 1 {name=l9s lab=tail}
C {devices/lab_pin.sym} 320 430 0 1 {name=l9d lab=f1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=M10 W=240 L=3 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 400 0 0 {name=l10g lab=FB}
C {devices/lab_pin.sym} 620 400 0 1 {name=l10b lab=tail}
C {devices/lab_pin.sym} 620 370 0 1 {name=l10s lab=tail}
C {devices/lab_pin.sym} 620 430 0 1 {name=l10d lab=f2}
T {folding sinks, 25 uA, long so they add little offset} 360 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 700 0 0 {name=M11 W=250 L=10 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 700 0 0 {name=l11g lab=IBC}
C {devices/lab_pin.sym} 320 700 0 1 {name=l11b lab=VSS}
C {devices/lab_pin.sym} 320 670 0 1 {name=l11d lab=f1}
C {devices/lab_pin.sym} 320 730 0 1 {name=l11s lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 700 0 0 {name=M12 W=250 L=10 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 700 0 0 {name=l12g lab=IBC}
C {devices/lab_pin.sym} 620 700 0 1 {name=l12b lab=VSS}
C {devices/lab_pin.sym} 620 670 0 1 {name=l12d lab=f2}
C {devices/lab_pin.sym} 620 730 0 1 {name=l12s lab=VSS}
T {nmos cascodes} 360 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 550 0 0 {name=M13 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 550 0 0 {name=l13g lab=ncas}
C {devices/lab_pin.sym} 320 550 0 1 {name=l13b lab=VSS}
C {devices/lab_pin.sym} 320 520 0 1 {name=l13d lab=m1}
C {devices/lab_pin.sym} 320 580 0 1 {name=l13s lab=f1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 550 0 0 {name=M14 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 550 0 0 {name=l14g lab=ncas}
C {devices/lab_pin.sym} 620 550 0 1 {name=l14b lab=VSS}
C {devices/lab_pin.sym} 620 520 0 1 {name=l14d lab=VO}
C {devices/lab_pin.sym} 620 580 0 1 {name=l14s lab=f2}
T {pmos mirror load, 5 uA; small gate area keeps its pole near 20 MHz} 960 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 400 0 0 {name=M15 W=10 L=5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 400 0 0 {name=l15g lab=m1}
C {devices/lab_pin.sym} 920 400 0 1 {name=l15b lab=VIN}
C {devices/lab_pin.sym} 920 370 0 1 {name=l15s lab=VIN}
C {devices/lab_pin.sym} 920 430 0 1 {name=l15d lab=a1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=M16 W=10 L=5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l16g lab=m1}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l16b lab=VIN}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l16s lab=VIN}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l16d lab=a2}
T {pmos cascodes keep the balance at any VO} 960 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 550 0 0 {name=M17 W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 550 0 0 {name=l17g lab=vpc}
C {devices/lab_pin.sym} 920 550 0 1 {name=l17b lab=VIN}
C {devices/lab_pin.sym} 920 520 0 1 {name=l17s lab=a1}
C {devices/lab_pin.sym} 920 580 0 1 {name=l17d lab=m1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 550 0 0 {name=M18 W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l18g lab=vpc}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l18b lab=VIN}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l18s lab=a2}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l18d lab=VO}
T {1.2 uA into the balance diode} 1560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 400 0 0 {name=M19 W=5 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l19g lab=pc}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l19b lab=VIN}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l19s lab=VIN}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l19d lab=VB}
T {balance point at the no-load driver voltage} 1560 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 700 0 0 {name=M20 W=120 L=1 nf=12 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l20g lab=vbd}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l20b lab=VSS}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l20d lab=vbd}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l20s lab=VSS}
T {driver: follower on VO, its drain current sets the pass gate through the 1:320 diode; L = 1 um so it leaks under 20 nA at 125 C} 60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1400 0 0 {name=M21 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l21g lab=drv}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l21b lab=VSS}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l21d lab=GATE}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l21s lab=sd}
T {limiter: 270 units of the reference device, so the driver stops at 270 times its 2 uA; W/L of 1080 keeps it in triode down to dropout at ss, 125 C} 60 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1550 0 0 {name=M22 W=2 L=0.5 nf=1 mult=270 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l22g lab=nlim}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l22b lab=VSS}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l22d lab=sd}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l22s lab=sl}
T {2 uA from the sink's copy of VREF across poly, turned by a long pair} 360 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1400 0 0 {name=M36 W=4 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l36g lab=ILIM}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l36b lab=VIN}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l36s lab=VIN}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l36d lab=ILIM}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 1400 0 0 {name=M37 W=4 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 430 1400 0 0 {name=l37g lab=ILIM}
C {devices/lab_pin.sym} 470 1400 0 1 {name=l37b lab=VIN}
C {devices/lab_pin.sym} 470 1370 0 1 {name=l37s lab=VIN}
C {devices/lab_pin.sym} 470 1430 0 1 {name=l37d lab=nlim}
T {reference unit: one limiter unit over 15 resistor units, 0.3 V across them at 2 uA} 360 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1550 0 0 {name=M24 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 1550 0 0 {name=l24g lab=nlim}
C {devices/lab_pin.sym} 320 1550 0 1 {name=l24b lab=VSS}
C {devices/lab_pin.sym} 320 1520 0 1 {name=l24d lab=nlim}
C {devices/lab_pin.sym} 320 1580 0 1 {name=l24s lab=sr0}
T {the gate charge of the limiter lifts nlim as the driver's drain swings; 3.6 pF holds the lift near 20 mV} 660 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1550 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 600 1520 0 0 {name=lc11t lab=nlim}
C {devices/lab_pin.sym} 600 1580 0 0 {name=lc11b lab=VSS}
T {15 units of 10 kOhm in series, each with its own heads as in R2} 0 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1720 0 0 {name=R500 W=0.69 L=20.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1690 0 0 {name=lr500t lab=sr0}
C {devices/lab_pin.sym} 0 1750 0 0 {name=lr500b lab=sr1}
C {devices/lab_pin.sym} -20 1720 0 0 {name=lr500s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 1720 0 0 {name=R501 W=0.69 L=20.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 1690 0 0 {name=lr501t lab=sr1}
C {devices/lab_pin.sym} 120 1750 0 0 {name=lr501b lab=sr2}
C {devices/lab_pin.sym} 100 1720 0 0 {name=lr501s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 1720 0 0 {name=R502 W=0.69 L=20.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1690 0 0 {name=lr502t lab=sr2}
C {devices/lab_pin.sym} 240 1750 0 0 {name=lr502b lab=sr3}
C {devices/lab_pin.sym} 220 1720 0 0 {name=lr502s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 1720 0 0 {name=R503 W=0.69 L=20.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1690 0 0 {name=lr503t lab=sr3}
C {devices/lab_pin.sym} 360 1750 0 0 {name=lr503b lab=sr4}
C {devices/lab_pin.sym} 340 1720 0 0 {name=lr503s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 1720 0 0 {name=R504 W=0.69 L=20.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1690 0 0 {name=lr504t lab=sr4}
C {devices/lab_pin.sym} 480 1750 0 0 {name=lr504b lab=sr5}
C {devices/lab_pin.sym} 460 1720 0 0 {name=lr504s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1720 0 0 {name=R505 W=0.69 L=20.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1690 0 0 {name=lr505t lab=sr5}
C {devices/lab_pin.sym} 600 1750 0 0 {name=lr505b lab=sr6}
C {devices/lab_pin.sym} 580 1720 0 0 {name=lr505s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 1720 0 0 {name=R506 W=0.69 L=20.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1690 0 0 {name=lr506t lab=sr6}
C {devices/lab_pin.sym} 720 1750 0 0 {name=lr506b lab=sr7}
C {devices/lab_pin.sym} 700 1720 0 0 {name=lr506s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 1720 0 0 {name=R507 W=0.69 L=20.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1690 0 0 {name=lr507t lab=sr7}
C {devices/lab_pin.sym} 840 1750 0 0 {name=lr507b lab=sr8}
C {devices/lab_pin.sym} 820 1720 0 0 {name=lr507s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 1720 0 0 {name=R508 W=0.69 L=20.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1690 0 0 {name=lr508t lab=sr8}
C {devices/lab_pin.sym} 960 1750 0 0 {name=lr508b lab=sr9}
C {devices/lab_pin.sym} 940 1720 0 0 {name=lr508s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 1720 0 0 {name=R509 W=0.69 L=20.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1690 0 0 {name=lr509t lab=sr9}
C {devices/lab_pin.sym} 1080 1750 0 0 {name=lr509b lab=sr10}
C {devices/lab_pin.sym} 1060 1720 0 0 {name=lr509s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1720 0 0 {name=R510 W=0.69 L=20.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1690 0 0 {name=lr510t lab=sr10}
C {devices/lab_pin.sym} 1200 1750 0 0 {name=lr510b lab=sr11}
C {devices/lab_pin.sym} 1180 1720 0 0 {name=lr510s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1320 1720 0 0 {name=R511 W=0.69 L=20.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 1690 0 0 {name=lr511t lab=sr11}
C {devices/lab_pin.sym} 1320 1750 0 0 {name=lr511b lab=sr12}
C {devices/lab_pin.sym} 1300 1720 0 0 {name=lr511s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1440 1720 0 0 {name=R512 W=0.69 L=20.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1690 0 0 {name=lr512t lab=sr12}
C {devices/lab_pin.sym} 1440 1750 0 0 {name=lr512b lab=sr13}
C {devices/lab_pin.sym} 1420 1720 0 0 {name=lr512s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 1720 0 0 {name=R513 W=0.69 L=20.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1690 0 0 {name=lr513t lab=sr13}
C {devices/lab_pin.sym} 1560 1750 0 0 {name=lr513b lab=sr14}
C {devices/lab_pin.sym} 1540 1720 0 0 {name=lr513s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 1720 0 0 {name=R514 W=0.69 L=20.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1690 0 0 {name=lr514t lab=sr14}
C {devices/lab_pin.sym} 1680 1750 0 0 {name=lr514b lab=VSS}
C {devices/lab_pin.sym} 1660 1720 0 0 {name=lr514s lab=VSS}
T {tail, 5 uA} 60 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1900 0 0 {name=M25 W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l25g lab=pc}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l25b lab=VIN}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l25s lab=VIN}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l25d lab=dtail}
T {detector pair, 720 um2 each for offset} 360 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1900 0 0 {name=M26 W=60 L=12 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l26g lab=DET}
C {devices/lab_pin.sym} 320 1900 0 1 {name=l26b lab=dtail}
C {devices/lab_pin.sym} 320 1870 0 1 {name=l26s lab=dtail}
C {devices/lab_pin.sym} 320 1930 0 1 {name=l26d lab=d1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1900 0 0 {name=M27 W=60 L=12 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l27g lab=VREF}
C {devices/lab_pin.sym} 620 1900 0 1 {name=l27b lab=dtail}
C {devices/lab_pin.sym} 620 1870 0 1 {name=l27s lab=dtail}
C {devices/lab_pin.sym} 620 1930 0 1 {name=l27d lab=o1}
T {mirror load, 400 um2 for offset} 360 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2100 0 0 {name=M28 W=20 L=20 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l28g lab=d1}
C {devices/lab_pin.sym} 320 2100 0 1 {name=l28b lab=VSS}
C {devices/lab_pin.sym} 320 2070 0 1 {name=l28d lab=d1}
C {devices/lab_pin.sym} 320 2130 0 1 {name=l28s lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2100 0 0 {name=M29 W=20 L=20 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l29g lab=d1}
C {devices/lab_pin.sym} 620 2100 0 1 {name=l29b lab=VSS}
C {devices/lab_pin.sym} 620 2070 0 1 {name=l29d lab=o1}
C {devices/lab_pin.sym} 620 2130 0 1 {name=l29s lab=VSS}
T {twice the load W/L, no systematic offset; small, so the first stage swings it fast} 960 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 2100 0 0 {name=M30 W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l30g lab=o1}
C {devices/lab_pin.sym} 920 2100 0 1 {name=l30b lab=VSS}
C {devices/lab_pin.sym} 920 2070 0 1 {name=l30d lab=o2}
C {devices/lab_pin.sym} 920 2130 0 1 {name=l30s lab=VSS}
T {5 uA} 960 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1900 0 0 {name=M31 W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 1900 0 0 {name=l31g lab=pc}
C {devices/lab_pin.sym} 920 1900 0 1 {name=l31b lab=VIN}
C {devices/lab_pin.sym} 920 1870 0 1 {name=l31s lab=VIN}
C {devices/lab_pin.sym} 920 1930 0 1 {name=l31d lab=o2}
T {output inverter} 1260 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1900 0 0 {name=M32 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l32g lab=o2}
C {devices/lab_pin.sym} 1220 1900 0 1 {name=l32b lab=VIN}
C {devices/lab_pin.sym} 1220 1870 0 1 {name=l32s lab=VIN}
C {devices/lab_pin.sym} 1220 1930 0 1 {name=l32d lab=DISCH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2100 0 0 {name=M33 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l33g lab=o2}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l33b lab=VSS}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l33d lab=DISCH}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l33s lab=VSS}
T {degeneration under the limiter: 18 units of 10 kOhm in parallel against the reference's 15 in series, 0.3 V at the limit; sets the driver's gain at 50 mA against dropout} 660 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1400 0 0 {name=R2 W=0.69 L=20.4 model=res_high_po spiceprefix=X mult=18}
C {devices/lab_pin.sym} 600 1370 0 0 {name=lr4 lab=sl}
C {devices/lab_pin.sym} 600 1430 0 0 {name=lr5 lab=VSS}
C {devices/lab_pin.sym} 580 1400 0 0 {name=lr6 lab=VSS}
T {load resistor: 580 kOhm plus the 120 kOhm of R4, sets the OTA gain against the phase margin at 50 mA} 1860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 400 0 0 {name=R1 W=0.35 L=580 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 370 0 0 {name=lr1 lab=VO}
C {devices/lab_pin.sym} 1800 430 0 0 {name=lr2 lab=VB}
C {devices/lab_pin.sym} 1780 400 0 0 {name=lr3 lab=VSS}
T {level shift: 1.2 uA in 120 kOhm lifts VO 0.15 V above the driver gate, so the OTA's output cascode stays saturated at no load, ff, 125 C; more costs dropout at ss, 125 C} 2160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 400 0 0 {name=R3 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 370 0 0 {name=lr7 lab=VO}
C {devices/lab_pin.sym} 2100 430 0 0 {name=lr8 lab=drv}
C {devices/lab_pin.sym} 2080 400 0 0 {name=lr9 lab=VSS}
T {1.2 uA from the driver gate; L = 10 um, so the shift stays put as the driver gate rises with load} 2160 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 700 0 0 {name=M34 W=12 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l34g lab=IBC}
C {devices/lab_pin.sym} 2120 700 0 1 {name=l34b lab=VSS}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l34d lab=drv}
C {devices/lab_pin.sym} 2120 730 0 1 {name=l34s lab=VSS}
T {1.2 uA into VO, a copy of M19: the OTA supplies none of the shift's current} 2160 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 200 0 0 {name=M35 W=5 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l35g lab=pc}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l35b lab=VIN}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l35s lab=VIN}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l35d lab=VO}
T {the same shift above the balance diode} 2460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 400 0 0 {name=R4 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 370 0 0 {name=lr10 lab=VB}
C {devices/lab_pin.sym} 2400 430 0 0 {name=lr11 lab=vbd}
C {devices/lab_pin.sym} 2380 400 0 0 {name=lr12 lab=VSS}
T {2 pF holds VB at AC, so above 500 kHz the OTA sees 580 kOhm and keeps its phase margin at 50 mA} 2460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 700 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 670 0 0 {name=lc10t lab=VB}
C {devices/lab_pin.sym} 2400 730 0 0 {name=lc10b lab=VSS}
T {start-up input} 0 2300 0 0 0.25 0.25 {}
T {start-up input beside VREF: while VIN is too low for the VREF input to conduct, its gate near VSS still does, and the loop holds the output near twice ss at 1.2 V instead of driving the pass fully on; small, because its drain loads f1, which the release after the 2.5 V to 1.2 V change feels; off once ss is near VIN} 60 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2400 0 0 {name=M38 W=10 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l38g lab=ss}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l38b lab=tail}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l38s lab=tail}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l38d lab=f1}
T {about 15 nA from the bias through two long, narrow devices in series, so ss rises slower than VIN's headroom on a 200 us ramp at 3.0 V, at ss with low R and C, -40 C} 660 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2400 0 0 {name=M39 W=0.5 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l39g lab=pc}
C {devices/lab_pin.sym} 620 2400 0 1 {name=l39b lab=VIN}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l39s lab=s1}
C {devices/lab_pin.sym} 620 2430 0 1 {name=l39d lab=ss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 2400 0 0 {name=M40 W=0.5 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l40g lab=pc}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l40b lab=VIN}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l40s lab=VIN}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l40d lab=s1}
T {3.6 pF sets the ramp with M39; ss starts from VSS with VIN and falls with it through M39's drain junction} 1260 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2400 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=lc13t lab=ss}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=lc13b lab=VSS}
T {latch: once ss passes the threshold of M42 and M43, about 1 V below VIN, M41 ties ss to VIN, so at DC ss is held by 2 um of channel rather than the 15 nA source; the weak node alone doubled the solver's iterations; M42 is short so that sn follows VIN on a 0.1 us ramp and M41 stays off at power-up, and M43 is long so that little current crosses while ss passes} 1860 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2400 0 0 {name=M41 W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l41g lab=sn}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l41b lab=VIN}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l41s lab=VIN}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l41d lab=ss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 2400 0 0 {name=M42 W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l42g lab=ss}
C {devices/lab_pin.sym} 2120 2400 0 1 {name=l42b lab=VIN}
C {devices/lab_pin.sym} 2120 2370 0 1 {name=l42s lab=VIN}
C {devices/lab_pin.sym} 2120 2430 0 1 {name=l42d lab=sn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 2600 0 0 {name=M43 W=0.5 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2080 2600 0 0 {name=l43g lab=ss}
C {devices/lab_pin.sym} 2120 2600 0 1 {name=l43b lab=VSS}
C {devices/lab_pin.sym} 2120 2570 0 1 {name=l43d lab=sn}
C {devices/lab_pin.sym} 2120 2630 0 1 {name=l43s lab=VSS}
