v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -260 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -600 -220 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -600 -180 0 0 {name=p3 lab=VDIG}
C {devices/ipin.sym} -600 -140 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -600 -100 0 0 {name=p5 lab=OUT}
C {devices/opin.sym} -600 -60 0 0 {name=p6 lab=OUTB}
T {VDIG inverter} -40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l2 lab=VDIG}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=VDIG}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l4 lab=INB}
T {wide, little overdrive at 1.6 V} 100 -206 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=INB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
T {drives only the M8 gate} 100 -6 0 0 0.2 0.2 {}
T {latch} 410 -300 0 0 0.3 0.3 {}
T {skewed toward LATCH low; without VDIG, M17 forces that state and the latch has no other} 410 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 -200 0 0 {name=M3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 430 -200 0 0 {name=l9 lab=LATCH}
C {devices/lab_pin.sym} 470 -200 0 1 {name=l10 lab=VIN}
C {devices/lab_pin.sym} 470 -230 0 1 {name=l11 lab=VIN}
C {devices/lab_pin.sym} 470 -170 0 1 {name=l12 lab=LATCHB}
T {8x M6, favours LATCHB high in the ramp} 550 -206 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 0 0 0 {name=M4 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 430 0 0 0 {name=l13 lab=LATCH}
C {devices/lab_pin.sym} 470 0 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l15 lab=LATCHB}
C {devices/lab_pin.sym} 470 30 0 1 {name=l16 lab=VSS}
T {long, keeps the skew} 550 -6 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 200 0 0 {name=M5 W=4 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 430 200 0 0 {name=l17 lab=IN}
C {devices/lab_pin.sym} 470 200 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 470 170 0 1 {name=l19 lab=LATCHB}
C {devices/lab_pin.sym} 470 230 0 1 {name=l20 lab=VSS}
T {beats M3 with 1.6 V on the gate} 550 194 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -200 0 0 {name=M6 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l21 lab=LATCHB}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l22 lab=VIN}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l23 lab=VIN}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l24 lab=LATCH}
T {long and weak, so M17 overrides it} 1000 -206 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=l25 lab=LATCHB}
C {devices/lab_pin.sym} 920 0 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l27 lab=LATCH}
C {devices/lab_pin.sym} 920 30 0 1 {name=l28 lab=VSS}
T {strong keeper, LATCH starts low} 1000 -6 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 200 0 0 {name=M8 W=4 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 200 0 0 {name=l29 lab=INB}
C {devices/lab_pin.sym} 920 200 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 920 170 0 1 {name=l31 lab=LATCH}
C {devices/lab_pin.sym} 920 230 0 1 {name=l32 lab=VSS}
T {matches M5} 1000 194 0 0 0.2 0.2 {}
T {output buffers} 1310 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1350 -200 0 0 {name=M9 W=3 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1330 -200 0 0 {name=l33 lab=LATCHB}
C {devices/lab_pin.sym} 1370 -200 0 1 {name=l34 lab=VIN}
C {devices/lab_pin.sym} 1370 -230 0 1 {name=l35 lab=VIN}
C {devices/lab_pin.sym} 1370 -170 0 1 {name=l36 lab=OUT}
T {0.5 pF load in a few ns} 1450 -206 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1350 0 0 0 {name=M10 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l37 lab=LATCHB}
C {devices/lab_pin.sym} 1370 0 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1370 -30 0 1 {name=l39 lab=OUT}
C {devices/lab_pin.sym} 1370 30 0 1 {name=l40 lab=VSS}
T {0.5 pF load in a few ns} 1450 -6 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=M11 W=3 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l41 lab=LATCH}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l42 lab=VIN}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l43 lab=VIN}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l44 lab=OUTB}
T {0.5 pF load in a few ns} 1900 -206 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=M12 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l45 lab=LATCH}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l47 lab=OUTB}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l48 lab=VSS}
T {0.5 pF load in a few ns} 1900 -6 0 0 0.2 0.2 {}
T {wire load estimates} -40 330 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 430 0 0 {name=C1 m=1 value=2f}
C {devices/lab_pin.sym} 0 400 0 1 {name=l49 lab=INB}
C {devices/lab_pin.sym} 0 460 0 1 {name=l50 lab=VSS}
C {devices/capa.sym} 200 430 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} 200 400 0 1 {name=l51 lab=LATCHB}
C {devices/lab_pin.sym} 200 460 0 1 {name=l52 lab=VSS}
C {devices/capa.sym} 400 430 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 400 400 0 1 {name=l53 lab=LATCH}
C {devices/lab_pin.sym} 400 460 0 1 {name=l54 lab=VSS}
C {devices/capa.sym} 600 430 0 0 {name=C4 m=1 value=2f}
C {devices/lab_pin.sym} 600 400 0 1 {name=l55 lab=OUT}
C {devices/lab_pin.sym} 600 460 0 1 {name=l56 lab=VSS}
C {devices/capa.sym} 800 430 0 0 {name=C5 m=1 value=2f}
C {devices/lab_pin.sym} 800 400 0 1 {name=l57 lab=OUTB}
C {devices/lab_pin.sym} 800 460 0 1 {name=l58 lab=VSS}
T {VDIG detector} 2210 -300 0 0 0.3 0.3 {}
T {HOLD sits near VIN - 1 V without VDIG and at VSS with it} 2210 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2250 -200 0 0 {name=M13 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2230 -200 0 0 {name=l61 lab=DROP1}
C {devices/lab_pin.sym} 2270 -200 0 1 {name=l62 lab=VIN}
C {devices/lab_pin.sym} 2270 -230 0 1 {name=l63 lab=VIN}
C {devices/lab_pin.sym} 2270 -170 0 1 {name=l64 lab=DROP1}
T {diode, with M14 takes part of VIN - VDIG so the stack draws under 1 nA} 2350 -206 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2250 0 0 0 {name=M14 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l65 lab=DROP2}
C {devices/lab_pin.sym} 2270 0 0 1 {name=l66 lab=VIN}
C {devices/lab_pin.sym} 2270 -30 0 1 {name=l67 lab=DROP1}
C {devices/lab_pin.sym} 2270 30 0 1 {name=l68 lab=DROP2}
T {second diode, matches M13} 2350 -6 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2250 200 0 0 {name=M15 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2230 200 0 0 {name=l69 lab=VDIG}
C {devices/lab_pin.sym} 2270 200 0 1 {name=l70 lab=VIN}
C {devices/lab_pin.sym} 2270 170 0 1 {name=l71 lab=DROP2}
C {devices/lab_pin.sym} 2270 230 0 1 {name=l72 lab=HOLD}
T {pulls HOLD up while VDIG is low, long for the current limit} 2350 194 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2250 400 0 0 {name=M16 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2230 400 0 0 {name=l73 lab=VDIG}
C {devices/lab_pin.sym} 2270 400 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 2270 370 0 1 {name=l75 lab=HOLD}
C {devices/lab_pin.sym} 2270 430 0 1 {name=l76 lab=VSS}
T {sinks the stack's nA with 1.6 V on the gate, releases M17} 2350 394 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2850 0 0 0 {name=M17 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2830 0 0 0 {name=l77 lab=HOLD}
C {devices/lab_pin.sym} 2870 0 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 2870 -30 0 1 {name=l79 lab=LATCH}
C {devices/lab_pin.sym} 2870 30 0 1 {name=l80 lab=VSS}
T {several times M6, holds LATCH low without VDIG} 2950 -6 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2850 300 0 0 {name=C6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2850 270 0 0 {name=l81 lab=HOLD}
C {devices/lab_pin.sym} 2850 330 0 0 {name=l82 lab=VIN}
T {HOLD follows a fast ramp before the stack conducts, 10x its other load} 2950 294 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 430 0 0 {name=C7 m=1 value=2f}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l83 lab=HOLD}
C {devices/lab_pin.sym} 1000 460 0 1 {name=l84 lab=VSS}
