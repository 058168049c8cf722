v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lo_balun.sch  Two-stage limiting LO balun} -300 -900 0 0 0.5 0.5 {}
T {A fixed-current pre-amplifier ahead of the code-set pair, so the pair is always fully switched and the LO at the quad is its tail current times its load, whatever the LO power.} -300 -850 0 0 0.25 0.25 {}
C {iopin.sym} -300 -800 0 0 {name=p1 lab=arm}
C {iopin.sym} -300 -780 0 0 {name=p2 lab=outp}
C {iopin.sym} -300 -760 0 0 {name=p3 lab=outn}
C {iopin.sym} -300 -740 0 0 {name=p4 lab=vtail}
C {iopin.sym} -300 -720 0 0 {name=p5 lab=vb_pair}
C {iopin.sym} -300 -700 0 0 {name=p6 lab=vb_casc}
C {iopin.sym} -300 -680 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -660 0 0 {name=p8 lab=vss}

T {Pre-amplifier} -300 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 -500 0 0 {name=CC model=cap_cmim w=14e-6 l=14e-6 spiceprefix=X m=1}
C {lab_pin.sym} -200 -530 0 0 {name=l1 lab=arm}
C {lab_pin.sym} -200 -470 0 0 {name=l2 lab=b5}
T {0.3 pF, 10x the base load} -180 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=RB5 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -530 0 0 {name=l3 lab=vb_casc}
C {lab_pin.sym} 0 -470 0 0 {name=l4 lab=b5}
T {5.3 kohm, keeps the arm's R on its termination} 20 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=RB6 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -530 0 0 {name=l5 lab=vb_casc}
C {lab_pin.sym} 200 -470 0 0 {name=l6 lab=b6}
T {as RB5} 220 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -500 0 0 {name=CD model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 -530 0 0 {name=l7 lab=b6}
C {lab_pin.sym} 400 -470 0 0 {name=l8 lab=vss}
T {0.6 pF, AC ground for the reference side} 420 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -200 -350 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -180 -380 0 0 {name=l9 lab=c5}
C {lab_pin.sym} -220 -350 0 0 {name=l10 lab=b5}
C {lab_pin.sym} -180 -320 0 0 {name=l11 lab=tail_pre}
C {lab_pin.sym} -180 -350 0 0 {name=l12 lab=vss}
T {Nx=1, base at vb_casc for 1.0 V of Vce under a 0.33 kohm load} -160 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -350 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -380 0 0 {name=l13 lab=c6}
C {lab_pin.sym} -20 -350 0 0 {name=l14 lab=b6}
C {lab_pin.sym} 20 -320 0 0 {name=l15 lab=tail_pre}
C {lab_pin.sym} 20 -350 0 0 {name=l16 lab=vss}
T {as Q5} 40 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -350 0 0 {name=RE w=4e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -380 0 0 {name=l17 lab=tail_pre}
C {lab_pin.sym} 200 -320 0 0 {name=l18 lab=vss}
T {1.54 kohm, 1.2 mA at typical} 220 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -350 0 0 {name=RPN w=4e-6 l=4.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -380 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 400 -320 0 0 {name=l20 lab=c5}
T {0.33 kohm, 0.4 V of swing drives the pair to full switching} 420 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -350 0 0 {name=RPP w=4e-6 l=4.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -380 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 600 -320 0 0 {name=l22 lab=c6}
T {as RPN} 620 -360 0 0 0.2 0.2 {}

T {Coupling into the switching pair} -300 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 -150 0 0 {name=CA model=cap_cmim w=14e-6 l=14e-6 spiceprefix=X m=1}
C {lab_pin.sym} -200 -180 0 0 {name=l23 lab=c6}
C {lab_pin.sym} -200 -120 0 0 {name=l24 lab=b1}
T {as CC; c6 rises with the arm, so outp keeps its sense} -180 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=CB model=cap_cmim w=14e-6 l=14e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 -180 0 0 {name=l25 lab=c5}
C {lab_pin.sym} 0 -120 0 0 {name=l26 lab=b2}
T {as CC} 20 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=RB1 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -180 0 0 {name=l27 lab=vb_pair}
C {lab_pin.sym} 200 -120 0 0 {name=l28 lab=b1}
T {5.3 kohm} 220 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -150 0 0 {name=RB2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -180 0 0 {name=l29 lab=vb_pair}
C {lab_pin.sym} 400 -120 0 0 {name=l30 lab=b2}
T {as RB1} 420 -160 0 0 0.2 0.2 {}

T {Switching pair and tail} -300 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -200 50 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -180 20 0 0 {name=l31 lab=c1}
C {lab_pin.sym} -220 50 0 0 {name=l32 lab=b1}
C {lab_pin.sym} -180 80 0 0 {name=l33 lab=tail}
C {lab_pin.sym} -180 50 0 0 {name=l34 lab=vss}
T {Nx=1, carries the whole 0.8 mA tail} -160 30 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 50 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 20 0 0 {name=l35 lab=c2}
C {lab_pin.sym} -20 50 0 0 {name=l36 lab=b2}
C {lab_pin.sym} 20 80 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 20 50 0 0 {name=l38 lab=vss}
T {as Q1} 40 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 200 0 0 {name=MT model=sg13_hv_nmos spiceprefix=X w=128u l=1u ng=32 m=1}
C {lab_pin.sym} -80 170 0 0 {name=l39 lab=tail}
C {lab_pin.sym} -120 200 0 0 {name=l40 lab=vtail}
C {lab_pin.sym} -80 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} -80 200 0 0 {name=l42 lab=vss}
T {16x the dac diode, 0.8 mA at mid code; 1u long against the 0.5 V slow-corner tail} -60 190 0 0 0.2 0.2 {}

T {Cascodes and loads} -300 300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -200 400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -180 370 0 0 {name=l43 lab=outn}
C {lab_pin.sym} -220 400 0 0 {name=l44 lab=vb_casc}
C {lab_pin.sym} -180 430 0 0 {name=l45 lab=c1}
C {lab_pin.sym} -180 400 0 0 {name=l46 lab=vss}
T {as Q1} -160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 0 {name=l47 lab=outp}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=vb_casc}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=c2}
C {lab_pin.sym} 20 400 0 0 {name=l50 lab=vss}
T {as Q1} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RLN w=4e-6 l=1.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 200 430 0 0 {name=l52 lab=outn}
T {92 ohm, about 100 mV of LO at the quad at mid code} 220 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RLP w=4e-6 l=1.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 400 430 0 0 {name=l54 lab=outp}
T {as RLN} 420 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RKN w=0.5e-6 l=57.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l55 lab=c1}
C {lab_pin.sym} 600 430 0 0 {name=l56 lab=vss}
T {30 kohm, 60 uA keeps Q3 on while Q1 is off, so c1 cannot float up toward vb_casc} 620 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=RKP w=0.5e-6 l=57.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 0 {name=l57 lab=c2}
C {lab_pin.sym} 600 530 0 0 {name=l58 lab=vss}
T {as RKN} 620 490 0 0 0.2 0.2 {}

T {Wire loads} -300 600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -200 700 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -200 670 0 0 {name=l59 lab=b5}
C {lab_pin.sym} -200 730 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 700 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -100 670 0 0 {name=l61 lab=tail}
C {lab_pin.sym} -100 730 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l63 lab=outp}
C {lab_pin.sym} 0 730 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 700 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 670 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 100 730 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 700 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=l67 lab=c5}
C {lab_pin.sym} 200 730 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 700 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=l69 lab=c6}
C {lab_pin.sym} 300 730 0 0 {name=l70 lab=vss}
T {Short local routes; outputs carry the run to the quad} -200 750 0 0 0.2 0.2 {}
