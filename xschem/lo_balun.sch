v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lo_balun.sch  Limiting emitter-coupled LO balun} -300 -700 0 0 0.5 0.5 {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=arm}
C {iopin.sym} -300 -580 0 0 {name=p2 lab=outp}
C {iopin.sym} -300 -560 0 0 {name=p3 lab=outn}
C {iopin.sym} -300 -540 0 0 {name=p4 lab=vtail}
C {iopin.sym} -300 -520 0 0 {name=p5 lab=vb_pair}
C {iopin.sym} -300 -500 0 0 {name=p6 lab=vb_casc}
C {iopin.sym} -300 -480 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -460 0 0 {name=p8 lab=vss}

T {Input coupling and pair bias} -300 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 -300 0 0 {name=CC model=cap_cmim w=14e-6 l=14e-6 spiceprefix=X m=1}
C {lab_pin.sym} -200 -330 0 0 {name=l1 lab=arm}
C {lab_pin.sym} -200 -270 0 0 {name=l2 lab=b1}
T {0.3 pF, 10x the base load} -180 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RB1 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l3 lab=vb_pair}
C {lab_pin.sym} 0 -270 0 0 {name=l4 lab=b1}
T {5.3 kohm, keeps the arm's R on its termination} 20 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=RB2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 0 {name=l5 lab=vb_pair}
C {lab_pin.sym} 200 -270 0 0 {name=l6 lab=b2}
T {5.3 kohm, matches RB1 base-current drop} 220 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=CD model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l7 lab=b2}
C {lab_pin.sym} 400 -270 0 0 {name=l8 lab=vss}
T {0.6 pF, AC ground for the common-base side} 420 -310 0 0 0.2 0.2 {}

T {Pair and tail} -300 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -200 -50 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -180 -80 0 0 {name=l9 lab=c1}
C {lab_pin.sym} -220 -50 0 0 {name=l10 lab=b1}
C {lab_pin.sym} -180 -20 0 0 {name=l11 lab=tail}
C {lab_pin.sym} -180 -50 0 0 {name=l12 lab=vss}
T {Nx=1, carries the whole 0.8 mA tail} -160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -50 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -80 0 0 {name=l13 lab=c2}
C {lab_pin.sym} -20 -50 0 0 {name=l14 lab=b2}
C {lab_pin.sym} 20 -20 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 20 -50 0 0 {name=l16 lab=vss}
T {Nx=1, as Q1} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 100 0 0 {name=MT model=sg13_hv_nmos spiceprefix=X w=128u l=1u ng=32 m=1}
C {lab_pin.sym} -80 70 0 0 {name=l17 lab=tail}
C {lab_pin.sym} -120 100 0 0 {name=l18 lab=vtail}
C {lab_pin.sym} -80 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -80 100 0 0 {name=l20 lab=vss}
T {16x the dac diode, 0.8 mA at mid code; 1u long against the 0.5 V slow-corner tail} -60 90 0 0 0.2 0.2 {}

T {Cascodes and loads} -300 200 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -200 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -180 270 0 0 {name=l21 lab=outn}
C {lab_pin.sym} -220 300 0 0 {name=l22 lab=vb_casc}
C {lab_pin.sym} -180 330 0 0 {name=l23 lab=c1}
C {lab_pin.sym} -180 300 0 0 {name=l24 lab=vss}
T {Nx=1, as Q1} -160 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=outp}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=vb_casc}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=c2}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {Nx=1, as Q1} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RLN w=4e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 200 330 0 0 {name=l30 lab=outn}
T {100 ohm, 80 mV at 0.8 mA} 220 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RLP w=4e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 400 330 0 0 {name=l32 lab=outp}
T {100 ohm, as RLN} 420 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RKN w=0.5e-6 l=57.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l41 lab=c1}
C {lab_pin.sym} 600 330 0 0 {name=l42 lab=vss}
T {30 kohm, 60 uA keeps Q3 on while Q1 is off, so c1 cannot float up toward vb_casc} 620 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RKP w=0.5e-6 l=57.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l43 lab=c2}
C {lab_pin.sym} 600 430 0 0 {name=l44 lab=vss}
T {as RKN} 620 390 0 0 0.2 0.2 {}

T {Wire loads} -300 450 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -200 550 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -200 520 0 0 {name=l33 lab=b1}
C {lab_pin.sym} -200 580 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 550 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -100 520 0 0 {name=l35 lab=tail}
C {lab_pin.sym} -100 580 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 550 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 520 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 0 580 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 550 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 520 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 100 580 0 0 {name=l40 lab=vss}
T {Short local routes; outputs carry the run to the quad} -200 600 0 0 0.2 0.2 {}
