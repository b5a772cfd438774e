v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {string of 500 kOhm at code 00000; every tap below the trim leg, so one code scales all three levels} 0 -760 0 0 0.25 0.25 {}
T {trim leg: 1, 2, 4, 8 LSB in series when their bit is 1, 16 LSB when bit 4 is 0; LSB = 1 kOhm = 0.2 %} 0 -720 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -800 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -300 -770 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -740 0 0 {name=p3 lab=VOUT}
C {devices/ipin.sym} -300 -710 0 0 {name=p4 lab=MODE}
C {devices/ipin.sym} -300 -680 0 0 {name=p5 lab=MID}
C {devices/ipin.sym} -300 -665 0 0 {name=p18 lab=MIDB}
C {devices/ipin.sym} -300 -650 0 0 {name=p6 lab=T0}
C {devices/ipin.sym} -300 -620 0 0 {name=p7 lab=T0B}
C {devices/ipin.sym} -300 -590 0 0 {name=p8 lab=T1}
C {devices/ipin.sym} -300 -560 0 0 {name=p9 lab=T1B}
C {devices/ipin.sym} -300 -530 0 0 {name=p10 lab=T2}
C {devices/ipin.sym} -300 -500 0 0 {name=p11 lab=T2B}
C {devices/ipin.sym} -300 -470 0 0 {name=p12 lab=T3}
C {devices/ipin.sym} -300 -440 0 0 {name=p13 lab=T3B}
C {devices/ipin.sym} -300 -410 0 0 {name=p14 lab=T4}
C {devices/ipin.sym} -300 -380 0 0 {name=p15 lab=T4B}
C {devices/opin.sym} -300 -350 0 0 {name=p16 lab=FB}
C {devices/opin.sym} -300 -320 0 0 {name=p17 lab=DET}
T {118.23 kOhm: 2.5 V detector tap at 0.24/1.015} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R1 W=1.41 L=511.357 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=lr1a lab=det25}
C {devices/lab_pin.sym} 0 630 0 0 {name=lr1b lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=lr1c lab=VSS}
T {1.77 kOhm: detector 1.5 % below feedback, six sigma of offset at ff, 125 C} 40 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 450 0 0 {name=R2 W=1.41 L=6.474 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 420 0 0 {name=lr2a lab=fb25}
C {devices/lab_pin.sym} 0 480 0 0 {name=lr2b lab=det25}
C {devices/lab_pin.sym} -20 450 0 0 {name=lr2c lab=VSS}
T {44.14 kOhm: 1.8 V detector tap, 1.5 % below the 1.8 V tap} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R3 W=1.41 L=190.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=lr3a lab=det18}
C {devices/lab_pin.sym} 0 330 0 0 {name=lr3b lab=fb25}
C {devices/lab_pin.sym} -20 300 0 0 {name=lr3c lab=VSS}
T {2.46 kOhm: 1.8 V tap at 2.5/1.8 of the 2.5 V tap, a third of the string} -560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 300 0 0 {name=R11 W=1.41 L=9.47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 270 0 0 {name=lr11a lab=fb18}
C {devices/lab_pin.sym} -600 330 0 0 {name=lr11b lab=det18}
C {devices/lab_pin.sym} -620 300 0 0 {name=lr11c lab=VSS}
T {79.52 kOhm: up to the 1.2 V detector tap} -560 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 150 0 0 {name=R12 W=1.41 L=344.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 120 0 0 {name=lr12a lab=det12}
C {devices/lab_pin.sym} -600 180 0 0 {name=lr12b lab=fb18}
C {devices/lab_pin.sym} -620 150 0 0 {name=lr12c lab=VSS}
T {3.69 kOhm: detector 1.5 % below feedback} 40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=R4 W=1.41 L=14.804 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 120 0 0 {name=lr4a lab=fb12}
C {devices/lab_pin.sym} 0 180 0 0 {name=lr4b lab=det12}
C {devices/lab_pin.sym} -20 150 0 0 {name=lr4c lab=VSS}
T {234 kOhm: taps at 0.24 and 0.50 of 500 kOhm} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R5 W=1.41 L=1013.275 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=lr5a lab=n0}
C {devices/lab_pin.sym} 0 30 0 0 {name=lr5b lab=fb12}
C {devices/lab_pin.sym} -20 0 0 0 {name=lr5c lab=VSS}
T {1 LSB} 440 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R6 W=1.41 L=3.13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=lr6a lab=n1}
C {devices/lab_pin.sym} 400 30 0 0 {name=lr6b lab=n0}
C {devices/lab_pin.sym} 380 0 0 0 {name=lr6c lab=VSS}
T {2 LSB} 440 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -150 0 0 {name=R7 W=1.41 L=7.466 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -180 0 0 {name=lr7a lab=n2}
C {devices/lab_pin.sym} 400 -120 0 0 {name=lr7b lab=n1}
C {devices/lab_pin.sym} 380 -150 0 0 {name=lr7c lab=VSS}
T {4 LSB} 440 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -300 0 0 {name=R8 W=1.41 L=16.136 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -330 0 0 {name=lr8a lab=n3}
C {devices/lab_pin.sym} 400 -270 0 0 {name=lr8b lab=n2}
C {devices/lab_pin.sym} 380 -300 0 0 {name=lr8c lab=VSS}
T {8 LSB} 440 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -450 0 0 {name=R9 W=1.41 L=33.478 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -480 0 0 {name=lr9a lab=n4}
C {devices/lab_pin.sym} 400 -420 0 0 {name=lr9b lab=n3}
C {devices/lab_pin.sym} 380 -450 0 0 {name=lr9c lab=VSS}
T {16 LSB, in series at code 00000} 440 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -600 0 0 {name=R10 W=1.41 L=68.161 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -630 0 0 {name=lr10a lab=VOUT}
C {devices/lab_pin.sym} 400 -570 0 0 {name=lr10b lab=n4}
C {devices/lab_pin.sym} 380 -600 0 0 {name=lr10c lab=VSS}
T {transmission gates: on-resistance under 100 Ohm, a tenth of one LSB, in both modes} 700 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=MN0 W=50 L=0.5 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=lt1a lab=T0B}
C {devices/lab_pin.sym} 720 -30 0 1 {name=lt1b lab=n1}
C {devices/lab_pin.sym} 720 0 0 1 {name=lt1c lab=VSS}
C {devices/lab_pin.sym} 720 30 0 1 {name=lt1d lab=n0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=MP0 W=110 L=0.5 nf=11 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=lt1e lab=T0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=lt1f lab=n1}
C {devices/lab_pin.sym} 920 0 0 1 {name=lt1g lab=VIN}
C {devices/lab_pin.sym} 920 30 0 1 {name=lt1h lab=n0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -150 0 0 {name=MN1 W=50 L=0.5 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -150 0 0 {name=lt2a lab=T1B}
C {devices/lab_pin.sym} 720 -180 0 1 {name=lt2b lab=n2}
C {devices/lab_pin.sym} 720 -150 0 1 {name=lt2c lab=VSS}
C {devices/lab_pin.sym} 720 -120 0 1 {name=lt2d lab=n1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -150 0 0 {name=MP1 W=110 L=0.5 nf=11 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 -150 0 0 {name=lt2e lab=T1}
C {devices/lab_pin.sym} 920 -180 0 1 {name=lt2f lab=n2}
C {devices/lab_pin.sym} 920 -150 0 1 {name=lt2g lab=VIN}
C {devices/lab_pin.sym} 920 -120 0 1 {name=lt2h lab=n1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -300 0 0 {name=MN2 W=50 L=0.5 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -300 0 0 {name=lt3a lab=T2B}
C {devices/lab_pin.sym} 720 -330 0 1 {name=lt3b lab=n3}
C {devices/lab_pin.sym} 720 -300 0 1 {name=lt3c lab=VSS}
C {devices/lab_pin.sym} 720 -270 0 1 {name=lt3d lab=n2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -300 0 0 {name=MP2 W=110 L=0.5 nf=11 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 -300 0 0 {name=lt3e lab=T2}
C {devices/lab_pin.sym} 920 -330 0 1 {name=lt3f lab=n3}
C {devices/lab_pin.sym} 920 -300 0 1 {name=lt3g lab=VIN}
C {devices/lab_pin.sym} 920 -270 0 1 {name=lt3h lab=n2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -450 0 0 {name=MN3 W=50 L=0.5 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -450 0 0 {name=lt4a lab=T3B}
C {devices/lab_pin.sym} 720 -480 0 1 {name=lt4b lab=n4}
C {devices/lab_pin.sym} 720 -450 0 1 {name=lt4c lab=VSS}
C {devices/lab_pin.sym} 720 -420 0 1 {name=lt4d lab=n3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -450 0 0 {name=MP3 W=110 L=0.5 nf=11 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 -450 0 0 {name=lt4e lab=T3}
C {devices/lab_pin.sym} 920 -480 0 1 {name=lt4f lab=n4}
C {devices/lab_pin.sym} 920 -450 0 1 {name=lt4g lab=VIN}
C {devices/lab_pin.sym} 920 -420 0 1 {name=lt4h lab=n3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -600 0 0 {name=MN4 W=50 L=0.5 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -600 0 0 {name=lt5a lab=T4}
C {devices/lab_pin.sym} 720 -630 0 1 {name=lt5b lab=VOUT}
C {devices/lab_pin.sym} 720 -600 0 1 {name=lt5c lab=VSS}
C {devices/lab_pin.sym} 720 -570 0 1 {name=lt5d lab=n4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -600 0 0 {name=MP4 W=110 L=0.5 nf=11 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 -600 0 0 {name=lt5e lab=T4B}
C {devices/lab_pin.sym} 920 -630 0 1 {name=lt5f lab=VOUT}
C {devices/lab_pin.sym} 920 -600 0 1 {name=lt5g lab=VIN}
C {devices/lab_pin.sym} 920 -570 0 1 {name=lt5h lab=n4}
T {tap selectors: gates only behind them, so small} 1200 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MS1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 200 0 0 {name=ls1 lab=MODE}
C {devices/lab_pin.sym} 1220 170 0 1 {name=ls2 lab=fb25}
C {devices/lab_pin.sym} 1220 200 0 1 {name=ls3 lab=VSS}
C {devices/lab_pin.sym} 1220 230 0 1 {name=ls4 lab=FB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=MS2 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=ls5 lab=s12}
C {devices/lab_pin.sym} 1420 170 0 1 {name=ls6 lab=fb12}
C {devices/lab_pin.sym} 1420 200 0 1 {name=ls7 lab=VSS}
C {devices/lab_pin.sym} 1420 230 0 1 {name=ls8 lab=FB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 350 0 0 {name=MS3 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 350 0 0 {name=ls9 lab=MODE}
C {devices/lab_pin.sym} 1220 320 0 1 {name=ls10 lab=det25}
C {devices/lab_pin.sym} 1220 350 0 1 {name=ls11 lab=VSS}
C {devices/lab_pin.sym} 1220 380 0 1 {name=ls12 lab=DET}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 350 0 0 {name=MS4 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1380 350 0 0 {name=ls13 lab=s12}
C {devices/lab_pin.sym} 1420 320 0 1 {name=ls14 lab=det12}
C {devices/lab_pin.sym} 1420 350 0 1 {name=ls15 lab=VSS}
C {devices/lab_pin.sym} 1420 380 0 1 {name=ls16 lab=DET}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 500 0 0 {name=MS5 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 500 0 0 {name=ls17 lab=s18}
C {devices/lab_pin.sym} 1220 470 0 1 {name=ls18 lab=fb18}
C {devices/lab_pin.sym} 1220 500 0 1 {name=ls19 lab=VSS}
C {devices/lab_pin.sym} 1220 530 0 1 {name=ls20 lab=FB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 500 0 0 {name=MS6 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1380 500 0 0 {name=ls21 lab=s18}
C {devices/lab_pin.sym} 1420 470 0 1 {name=ls22 lab=det18}
C {devices/lab_pin.sym} 1420 500 0 1 {name=ls23 lab=VSS}
C {devices/lab_pin.sym} 1420 530 0 1 {name=ls24 lab=DET}
T {one of three: MODE selects 2.5 V; with MODE low, MID selects 1.8 V over 1.2 V} 1200 620 0 0 0.2 0.2 {}
T {NOR gates on VIN, minimum size: they drive two selector gates each} 1200 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 750 0 0 {name=MD1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 750 0 0 {name=ld1a lab=MODE}
C {devices/lab_pin.sym} 1220 720 0 1 {name=ld1b lab=VIN}
C {devices/lab_pin.sym} 1220 750 0 1 {name=ld1c lab=VIN}
C {devices/lab_pin.sym} 1220 780 0 1 {name=ld1d lab=d18}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 850 0 0 {name=MD2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 850 0 0 {name=ld2a lab=MIDB}
C {devices/lab_pin.sym} 1220 820 0 1 {name=ld2b lab=d18}
C {devices/lab_pin.sym} 1220 850 0 1 {name=ld2c lab=VIN}
C {devices/lab_pin.sym} 1220 880 0 1 {name=ld2d lab=s18}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 950 0 0 {name=MD3 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 950 0 0 {name=ld3a lab=MODE}
C {devices/lab_pin.sym} 1220 920 0 1 {name=ld3b lab=s18}
C {devices/lab_pin.sym} 1220 950 0 1 {name=ld3c lab=VSS}
C {devices/lab_pin.sym} 1220 980 0 1 {name=ld3d lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 950 0 0 {name=MD4 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 950 0 0 {name=ld4a lab=MIDB}
C {devices/lab_pin.sym} 1320 920 0 1 {name=ld4b lab=s18}
C {devices/lab_pin.sym} 1320 950 0 1 {name=ld4c lab=VSS}
C {devices/lab_pin.sym} 1320 980 0 1 {name=ld4d lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 750 0 0 {name=MD5 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1480 750 0 0 {name=ld5a lab=MODE}
C {devices/lab_pin.sym} 1520 720 0 1 {name=ld5b lab=VIN}
C {devices/lab_pin.sym} 1520 750 0 1 {name=ld5c lab=VIN}
C {devices/lab_pin.sym} 1520 780 0 1 {name=ld5d lab=d12}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 850 0 0 {name=MD6 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1480 850 0 0 {name=ld6a lab=MID}
C {devices/lab_pin.sym} 1520 820 0 1 {name=ld6b lab=d12}
C {devices/lab_pin.sym} 1520 850 0 1 {name=ld6c lab=VIN}
C {devices/lab_pin.sym} 1520 880 0 1 {name=ld6d lab=s12}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 950 0 0 {name=MD7 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1480 950 0 0 {name=ld7a lab=MODE}
C {devices/lab_pin.sym} 1520 920 0 1 {name=ld7b lab=s12}
C {devices/lab_pin.sym} 1520 950 0 1 {name=ld7c lab=VSS}
C {devices/lab_pin.sym} 1520 980 0 1 {name=ld7d lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 950 0 0 {name=MD8 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 950 0 0 {name=ld8a lab=MID}
C {devices/lab_pin.sym} 1620 920 0 1 {name=ld8b lab=s12}
C {devices/lab_pin.sym} 1620 950 0 1 {name=ld8c lab=VSS}
C {devices/lab_pin.sym} 1620 980 0 1 {name=ld8d lab=VSS}
C {devices/capa.sym} 1840 400 0 0 {name=C4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1840 370 0 0 {name=lc7 lab=s18}
C {devices/lab_pin.sym} 1840 430 0 0 {name=lc8 lab=VSS}
C {devices/capa.sym} 1940 400 0 0 {name=C5 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1940 370 0 0 {name=lc9 lab=s12}
C {devices/lab_pin.sym} 1940 430 0 0 {name=lc10 lab=VSS}
T {feed-forward: cancels the pole of the tap against the input pair} 1640 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 200 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 170 0 0 {name=lc1 lab=VOUT}
C {devices/lab_pin.sym} 1640 230 0 0 {name=lc2 lab=FB}
T {wire load estimates} 1640 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 1640 400 0 0 {name=C2 m=1 value=30f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1640 370 0 0 {name=lc3 lab=FB}
C {devices/lab_pin.sym} 1640 430 0 0 {name=lc4 lab=VSS}
C {devices/capa.sym} 1740 400 0 0 {name=C3 m=1 value=30f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1740 370 0 0 {name=lc5 lab=DET}
C {devices/lab_pin.sym} 1740 430 0 0 {name=lc6 lab=VSS}
