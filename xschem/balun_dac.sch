v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {balun_dac.sch  4-bit I/Q steering of the balun tails} -300 -700 0 0 0.5 0.5 {}
T {33 and 34 fixed units against 1, 2, 4 and 8 steered ones give equal tails at code 8 and +-3.0 dB over 7 steps. Each array is one device with a finger a unit, not m copies, because m copies share one mismatch draw in ngspice.} -300 -650 0 0 0.25 0.25 {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=iref}
C {iopin.sym} -300 -580 0 0 {name=p2 lab=d0}
C {iopin.sym} -300 -560 0 0 {name=p3 lab=d1}
C {iopin.sym} -300 -540 0 0 {name=p4 lab=d2}
C {iopin.sym} -300 -520 0 0 {name=p5 lab=d3}
C {iopin.sym} -300 -500 0 0 {name=p6 lab=d0b}
C {iopin.sym} -300 -480 0 0 {name=p7 lab=d1b}
C {iopin.sym} -300 -460 0 0 {name=p8 lab=d2b}
C {iopin.sym} -300 -440 0 0 {name=p9 lab=d3b}
C {iopin.sym} -300 -420 0 0 {name=p10 lab=vtail_i}
C {iopin.sym} -300 -400 0 0 {name=p11 lab=vtail_q}
C {iopin.sym} -300 -380 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 -360 0 0 {name=p13 lab=vss}

T {Reference} -300 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -200 0 0 {name=MR model=sg13_hv_nmos spiceprefix=X w=32u l=1u ng=8 m=1}
C {lab_pin.sym} -180 -230 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -220 -200 0 0 {name=l2 lab=iref}
C {lab_pin.sym} -180 -170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -180 -200 0 0 {name=l4 lab=vss}
T {4 units, takes the 100 uA iref} -160 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MM model=sg13_hv_nmos spiceprefix=X w=8u l=1u ng=2 m=1}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=pd}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
T {1 unit, 25 uA into the PMOS diode} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPD model=sg13_hv_pmos spiceprefix=X w=40u l=2u ng=20 m=1}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vdd}
T {20 units, 1.25 uA each} 240 -220 0 0 0.2 0.2 {}

T {Fixed units} -300 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 0 0 0 {name=MFI model=sg13_hv_pmos spiceprefix=X w=66u l=2u ng=33 m=1}
C {lab_pin.sym} -180 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -220 0 0 0 {name=l14 lab=pd}
C {lab_pin.sym} -180 30 0 0 {name=l15 lab=vtail_i}
C {lab_pin.sym} -180 0 0 0 {name=l16 lab=vdd}
T {33 units, sets the +-3 dB span with MFQ} -160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MFQ model=sg13_hv_pmos spiceprefix=X w=68u l=2u ng=34 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=vtail_q}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=vdd}
T {34 units, so code 8 gives 41 units to each tail. The baluns limit, so equal tails give equal LO at the quads.} 40 -20 0 0 0.2 0.2 {}

T {Steered units} -300 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 200 0 0 {name=MU0 model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} -180 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -220 200 0 0 {name=l22 lab=pd}
C {lab_pin.sym} -180 230 0 0 {name=l23 lab=s0}
C {lab_pin.sym} -180 200 0 0 {name=l24 lab=vdd}
T {1 unit} -160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MU1 model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=2 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=s1}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {2 units} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MU2 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=4 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=s2}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=vdd}
T {4 units} 240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MU3 model=sg13_hv_pmos spiceprefix=X w=16u l=2u ng=8 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=s3}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=vdd}
T {8 units} 440 180 0 0 0.2 0.2 {}

T {Steering switches, d high sends the unit to I} -300 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 400 0 0 {name=MSI0 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} -180 370 0 0 {name=l37 lab=s0}
C {lab_pin.sym} -220 400 0 0 {name=l38 lab=d0b}
C {lab_pin.sym} -180 430 0 0 {name=l39 lab=vtail_i}
C {lab_pin.sym} -180 400 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 400 0 0 {name=MSQ0 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} -80 370 0 0 {name=l41 lab=s0}
C {lab_pin.sym} -120 400 0 0 {name=l42 lab=d0}
C {lab_pin.sym} -80 430 0 0 {name=l43 lab=vtail_q}
C {lab_pin.sym} -80 400 0 0 {name=l44 lab=vdd}
T {1 switch per unit, drop under 0.1 V} -200 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MSI1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=2}
C {lab_pin.sym} 20 370 0 0 {name=l45 lab=s1}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=d1b}
C {lab_pin.sym} 20 430 0 0 {name=l47 lab=vtail_i}
C {lab_pin.sym} 20 400 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 400 0 0 {name=MSQ1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=2}
C {lab_pin.sym} 120 370 0 0 {name=l49 lab=s1}
C {lab_pin.sym} 80 400 0 0 {name=l50 lab=d1}
C {lab_pin.sym} 120 430 0 0 {name=l51 lab=vtail_q}
C {lab_pin.sym} 120 400 0 0 {name=l52 lab=vdd}
T {2 switches, as bit 0} 0 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MSI2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=4}
C {lab_pin.sym} 220 370 0 0 {name=l53 lab=s2}
C {lab_pin.sym} 180 400 0 0 {name=l54 lab=d2b}
C {lab_pin.sym} 220 430 0 0 {name=l55 lab=vtail_i}
C {lab_pin.sym} 220 400 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MSQ2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=4}
C {lab_pin.sym} 320 370 0 0 {name=l57 lab=s2}
C {lab_pin.sym} 280 400 0 0 {name=l58 lab=d2}
C {lab_pin.sym} 320 430 0 0 {name=l59 lab=vtail_q}
C {lab_pin.sym} 320 400 0 0 {name=l60 lab=vdd}
T {4 switches, as bit 0} 200 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MSI3 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=8}
C {lab_pin.sym} 420 370 0 0 {name=l61 lab=s3}
C {lab_pin.sym} 380 400 0 0 {name=l62 lab=d3b}
C {lab_pin.sym} 420 430 0 0 {name=l63 lab=vtail_i}
C {lab_pin.sym} 420 400 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 400 0 0 {name=MSQ3 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=8}
C {lab_pin.sym} 520 370 0 0 {name=l65 lab=s3}
C {lab_pin.sym} 480 400 0 0 {name=l66 lab=d3}
C {lab_pin.sym} 520 430 0 0 {name=l67 lab=vtail_q}
C {lab_pin.sym} 520 400 0 0 {name=l68 lab=vdd}
T {8 switches, as bit 0} 400 450 0 0 0.2 0.2 {}

T {Tail diodes} -300 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 650 0 0 {name=MDI model=sg13_hv_nmos spiceprefix=X w=8u l=1u ng=2 m=1}
C {lab_pin.sym} -180 620 0 0 {name=l69 lab=vtail_i}
C {lab_pin.sym} -220 650 0 0 {name=l70 lab=vtail_i}
C {lab_pin.sym} -180 680 0 0 {name=l71 lab=vss}
C {lab_pin.sym} -180 650 0 0 {name=l72 lab=vss}
T {1/16 of the balun tail device} -160 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 650 0 0 {name=MDQ model=sg13_hv_nmos spiceprefix=X w=8u l=1u ng=2 m=1}
C {lab_pin.sym} 20 620 0 0 {name=l73 lab=vtail_q}
C {lab_pin.sym} -20 650 0 0 {name=l74 lab=vtail_q}
C {lab_pin.sym} 20 680 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 650 0 0 {name=l76 lab=vss}
T {as MDI} 40 630 0 0 0.2 0.2 {}
