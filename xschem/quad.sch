v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad.sch  Double-balanced npn13G2 switching quad} -300 -700 0 0 0.5 0.5 {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=lop}
C {iopin.sym} -300 -580 0 0 {name=p2 lab=lon}
C {iopin.sym} -300 -560 0 0 {name=p3 lab=emp}
C {iopin.sym} -300 -540 0 0 {name=p4 lab=emn}
C {iopin.sym} -300 -520 0 0 {name=p5 lab=outp}
C {iopin.sym} -300 -500 0 0 {name=p6 lab=outn}
C {iopin.sym} -300 -480 0 0 {name=p7 lab=vb_lo}
C {iopin.sym} -300 -460 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -440 0 0 {name=p9 lab=vss}

T {LO coupling and base bias} -300 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 -300 0 0 {name=CP model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X m=1}
C {lab_pin.sym} -200 -330 0 0 {name=l1 lab=lop}
C {lab_pin.sym} -200 -270 0 0 {name=l2 lab=bp}
T {0.6 pF, 20x the base load} -180 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -150 0 0 {name=CN model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X m=1}
C {lab_pin.sym} -200 -180 0 0 {name=l3 lab=lon}
C {lab_pin.sym} -200 -120 0 0 {name=l4 lab=bn}
T {0.6 pF, as CP} -180 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RBP w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l5 lab=vb_lo}
C {lab_pin.sym} 0 -270 0 0 {name=l6 lab=bp}
T {4.3 kohm, 4% load on the 100 ohm balun} 20 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=RBN w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -180 0 0 {name=l7 lab=vb_lo}
C {lab_pin.sym} 0 -120 0 0 {name=l8 lab=bn}
T {4.3 kohm, as RBP} 20 -160 0 0 0.2 0.2 {}

T {Switching quad} -300 0 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -200 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -180 70 0 0 {name=l9 lab=outp}
C {lab_pin.sym} -220 100 0 0 {name=l10 lab=bp}
C {lab_pin.sym} -180 130 0 0 {name=l11 lab=emp}
C {lab_pin.sym} -180 100 0 0 {name=l12 lab=vss}
T {Nx=1, 0.2 mA mean, 0.4 mA peak} -160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=outn}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=bn}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=emp}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=vss}
T {Nx=1, as Q1} 40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 70 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 180 100 0 0 {name=l18 lab=bn}
C {lab_pin.sym} 220 130 0 0 {name=l19 lab=emn}
C {lab_pin.sym} 220 100 0 0 {name=l20 lab=vss}
T {Nx=1, as Q1} 240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=bp}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=emn}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=vss}
T {Nx=1, as Q1} 440 80 0 0 0.2 0.2 {}

T {Loads} -300 250 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -200 350 0 0 {name=RLP w=2e-6 l=8.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 320 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -200 380 0 0 {name=l26 lab=outp}
T {1.1 kohm, 0.44 V drop at 0.4 mA; 2u wide, four times the area of a 1u load, for I/Q load matching} -180 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 350 0 0 {name=RLN w=2e-6 l=8.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 320 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 0 380 0 0 {name=l28 lab=outn}
T {1.1 kohm, as RLP} 20 340 0 0 0.2 0.2 {}

T {Wire loads} -300 450 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -200 550 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -200 520 0 0 {name=l29 lab=bp}
C {lab_pin.sym} -200 580 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 550 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -100 520 0 0 {name=l31 lab=bn}
C {lab_pin.sym} -100 580 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 550 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 520 0 0 {name=l33 lab=emp}
C {lab_pin.sym} 0 580 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 550 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 520 0 0 {name=l35 lab=emn}
C {lab_pin.sym} 100 580 0 0 {name=l36 lab=vss}
T {10 fF each, quad-internal routes} -200 600 0 0 0.2 0.2 {}
