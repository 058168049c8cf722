v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quadgen.sch  Dual-band CR-LR quadrature network with varactor trim} -300 -800 0 0 0.5 0.5 {}
T {Centred on the Q = 10 inductor model with every arm load in place. The floating-midpoint varactors are lossy, so the terminations sit well above 43 ohm.} -300 -750 0 0 0.25 0.25 {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=lo_in}
C {iopin.sym} -300 -680 0 0 {name=p2 lab=arm_i}
C {iopin.sym} -300 -660 0 0 {name=p3 lab=mid_q}
C {iopin.sym} -300 -640 0 0 {name=p4 lab=arm_q}
C {iopin.sym} -300 -620 0 0 {name=p5 lab=ca0}
C {iopin.sym} -300 -600 0 0 {name=p6 lab=ca1}
C {iopin.sym} -300 -580 0 0 {name=p7 lab=ca2}
C {iopin.sym} -300 -560 0 0 {name=p8 lab=ca3}
C {iopin.sym} -300 -540 0 0 {name=p9 lab=cb0}
C {iopin.sym} -300 -520 0 0 {name=p10 lab=cb1}
C {iopin.sym} -300 -500 0 0 {name=p11 lab=cb2}
C {iopin.sym} -300 -480 0 0 {name=p12 lab=cb3}
C {iopin.sym} -300 -460 0 0 {name=p13 lab=vdd}
C {iopin.sym} -300 -440 0 0 {name=p14 lab=vss}

T {Arm capacitors and terminations} -300 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 -300 0 0 {name=C1 model=cap_cmim w=25.4e-6 l=25.4e-6 spiceprefix=X m=1}
C {lab_pin.sym} -200 -330 0 0 {name=l1 lab=lo_in}
C {lab_pin.sym} -200 -270 0 0 {name=l2 lab=arm_i}
T {C1 less bank A at code 8, centred in both bands} -180 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 0 {name=C2 model=cap_cmim w=12.6e-6 l=12.6e-6 spiceprefix=X m=1}
C {lab_pin.sym} 100 -330 0 0 {name=l3 lab=mid_q}
C {lab_pin.sym} 100 -270 0 0 {name=l4 lab=arm_q}
T {C2 less bank B at code 7, centred with C1} 120 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RTI w=20e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l5 lab=arm_i}
C {lab_pin.sym} 400 -270 0 0 {name=l6 lab=vss}
T {76 ohm, 20u wide for 10 mA peak at +3 dBm} 420 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=RTQ w=20e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 0 {name=l7 lab=arm_q}
C {lab_pin.sym} 700 -270 0 0 {name=l8 lab=vss}
T {as RTI} 720 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -300 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l9 lab=arm_i}
C {lab_pin.sym} 1000 -270 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -300 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l11 lab=arm_q}
C {lab_pin.sym} 1100 -270 0 0 {name=l12 lab=vss}
T {20 fF, arm routes to the baluns} 1000 -250 0 0 0.2 0.2 {}

T {Bank A across C1, unit k in 2^k copies; ca high puts vdd on source and drain (high capacitance)} -300 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 0 0 0 {name=MA0P model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} -180 -30 0 0 {name=l13 lab=sa0}
C {lab_pin.sym} -220 0 0 0 {name=l14 lab=lo_in}
C {lab_pin.sym} -180 30 0 0 {name=l15 lab=sa0}
C {lab_pin.sym} -180 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 150 0 0 {name=MA0N model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} -180 120 0 0 {name=l17 lab=sa0}
C {lab_pin.sym} -220 150 0 0 {name=l18 lab=arm_i}
C {lab_pin.sym} -180 180 0 0 {name=l19 lab=sa0}
C {lab_pin.sym} -180 150 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/rppd.sym} -100 75 0 0 {name=RA0 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 45 0 0 {name=l21 lab=ca0}
C {lab_pin.sym} -100 105 0 0 {name=l22 lab=sa0}
T {bit 0; 11u x 2u pair, 33 fF step, 3% of C1; 21 kohm bias} -220 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MA1P model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l23 lab=sa1}
C {lab_pin.sym} -20 0 0 0 {name=l24 lab=lo_in}
C {lab_pin.sym} 20 30 0 0 {name=l25 lab=sa1}
C {lab_pin.sym} 20 0 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 150 0 0 {name=MA1N model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 20 120 0 0 {name=l27 lab=sa1}
C {lab_pin.sym} -20 150 0 0 {name=l28 lab=arm_i}
C {lab_pin.sym} 20 180 0 0 {name=l29 lab=sa1}
C {lab_pin.sym} 20 150 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/rppd.sym} 100 75 0 0 {name=RA1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 45 0 0 {name=l31 lab=ca1}
C {lab_pin.sym} 100 105 0 0 {name=l32 lab=sa1}
T {bit 1; 11u x 2u pair, 33 fF step, 3% of C1; 21 kohm bias} -20 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MA2P model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l33 lab=sa2}
C {lab_pin.sym} 180 0 0 0 {name=l34 lab=lo_in}
C {lab_pin.sym} 220 30 0 0 {name=l35 lab=sa2}
C {lab_pin.sym} 220 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 150 0 0 {name=MA2N model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 220 120 0 0 {name=l37 lab=sa2}
C {lab_pin.sym} 180 150 0 0 {name=l38 lab=arm_i}
C {lab_pin.sym} 220 180 0 0 {name=l39 lab=sa2}
C {lab_pin.sym} 220 150 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/rppd.sym} 300 75 0 0 {name=RA2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 45 0 0 {name=l41 lab=ca1}
C {lab_pin.sym} 300 105 0 0 {name=l42 lab=sa2}
T {bit 1; 11u x 2u pair, 33 fF step, 3% of C1; 21 kohm bias} 180 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MA3P model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l43 lab=sa3}
C {lab_pin.sym} 380 0 0 0 {name=l44 lab=lo_in}
C {lab_pin.sym} 420 30 0 0 {name=l45 lab=sa3}
C {lab_pin.sym} 420 0 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 150 0 0 {name=MA3N model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 420 120 0 0 {name=l47 lab=sa3}
C {lab_pin.sym} 380 150 0 0 {name=l48 lab=arm_i}
C {lab_pin.sym} 420 180 0 0 {name=l49 lab=sa3}
C {lab_pin.sym} 420 150 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/rppd.sym} 500 75 0 0 {name=RA3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 45 0 0 {name=l51 lab=ca2}
C {lab_pin.sym} 500 105 0 0 {name=l52 lab=sa3}
T {bit 2; 11u x 2u pair, 33 fF step, 3% of C1; 21 kohm bias} 380 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MA4P model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l53 lab=sa4}
C {lab_pin.sym} 580 0 0 0 {name=l54 lab=lo_in}
C {lab_pin.sym} 620 30 0 0 {name=l55 lab=sa4}
C {lab_pin.sym} 620 0 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 150 0 0 {name=MA4N model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 620 120 0 0 {name=l57 lab=sa4}
C {lab_pin.sym} 580 150 0 0 {name=l58 lab=arm_i}
C {lab_pin.sym} 620 180 0 0 {name=l59 lab=sa4}
C {lab_pin.sym} 620 150 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/rppd.sym} 700 75 0 0 {name=RA4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 45 0 0 {name=l61 lab=ca2}
C {lab_pin.sym} 700 105 0 0 {name=l62 lab=sa4}
T {bit 2; 11u x 2u pair, 33 fF step, 3% of C1; 21 kohm bias} 580 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MA5P model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l63 lab=sa5}
C {lab_pin.sym} 780 0 0 0 {name=l64 lab=lo_in}
C {lab_pin.sym} 820 30 0 0 {name=l65 lab=sa5}
C {lab_pin.sym} 820 0 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 150 0 0 {name=MA5N model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 820 120 0 0 {name=l67 lab=sa5}
C {lab_pin.sym} 780 150 0 0 {name=l68 lab=arm_i}
C {lab_pin.sym} 820 180 0 0 {name=l69 lab=sa5}
C {lab_pin.sym} 820 150 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/rppd.sym} 900 75 0 0 {name=RA5 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 45 0 0 {name=l71 lab=ca2}
C {lab_pin.sym} 900 105 0 0 {name=l72 lab=sa5}
T {bit 2; 11u x 2u pair, 33 fF step, 3% of C1; 21 kohm bias} 780 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MA6P model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l73 lab=sa6}
C {lab_pin.sym} 980 0 0 0 {name=l74 lab=lo_in}
C {lab_pin.sym} 1020 30 0 0 {name=l75 lab=sa6}
C {lab_pin.sym} 1020 0 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 150 0 0 {name=MA6N model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 1020 120 0 0 {name=l77 lab=sa6}
C {lab_pin.sym} 980 150 0 0 {name=l78 lab=arm_i}
C {lab_pin.sym} 1020 180 0 0 {name=l79 lab=sa6}
C {lab_pin.sym} 1020 150 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/rppd.sym} 1100 75 0 0 {name=RA6 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 45 0 0 {name=l81 lab=ca2}
C {lab_pin.sym} 1100 105 0 0 {name=l82 lab=sa6}
T {bit 2; 11u x 2u pair, 33 fF step, 3% of C1; 21 kohm bias} 980 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MA7P model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l83 lab=sa7}
C {lab_pin.sym} 1180 0 0 0 {name=l84 lab=lo_in}
C {lab_pin.sym} 1220 30 0 0 {name=l85 lab=sa7}
C {lab_pin.sym} 1220 0 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 150 0 0 {name=MA7N model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 1220 120 0 0 {name=l87 lab=sa7}
C {lab_pin.sym} 1180 150 0 0 {name=l88 lab=arm_i}
C {lab_pin.sym} 1220 180 0 0 {name=l89 lab=sa7}
C {lab_pin.sym} 1220 150 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/rppd.sym} 1300 75 0 0 {name=RA7 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 45 0 0 {name=l91 lab=ca3}
C {lab_pin.sym} 1300 105 0 0 {name=l92 lab=sa7}
T {bit 3; 11u x 2u pair, 33 fF step, 3% of C1; 21 kohm bias} 1180 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MA8P model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l93 lab=sa8}
C {lab_pin.sym} 1380 0 0 0 {name=l94 lab=lo_in}
C {lab_pin.sym} 1420 30 0 0 {name=l95 lab=sa8}
C {lab_pin.sym} 1420 0 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 150 0 0 {name=MA8N model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 1420 120 0 0 {name=l97 lab=sa8}
C {lab_pin.sym} 1380 150 0 0 {name=l98 lab=arm_i}
C {lab_pin.sym} 1420 180 0 0 {name=l99 lab=sa8}
C {lab_pin.sym} 1420 150 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/rppd.sym} 1500 75 0 0 {name=RA8 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 45 0 0 {name=l101 lab=ca3}
C {lab_pin.sym} 1500 105 0 0 {name=l102 lab=sa8}
T {bit 3; 11u x 2u pair, 33 fF step, 3% of C1; 21 kohm bias} 1380 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MA9P model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l103 lab=sa9}
C {lab_pin.sym} 1580 0 0 0 {name=l104 lab=lo_in}
C {lab_pin.sym} 1620 30 0 0 {name=l105 lab=sa9}
C {lab_pin.sym} 1620 0 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 150 0 0 {name=MA9N model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 1620 120 0 0 {name=l107 lab=sa9}
C {lab_pin.sym} 1580 150 0 0 {name=l108 lab=arm_i}
C {lab_pin.sym} 1620 180 0 0 {name=l109 lab=sa9}
C {lab_pin.sym} 1620 150 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/rppd.sym} 1700 75 0 0 {name=RA9 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 45 0 0 {name=l111 lab=ca3}
C {lab_pin.sym} 1700 105 0 0 {name=l112 lab=sa9}
T {bit 3; 11u x 2u pair, 33 fF step, 3% of C1; 21 kohm bias} 1580 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MA10P model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l113 lab=sa10}
C {lab_pin.sym} 1780 0 0 0 {name=l114 lab=lo_in}
C {lab_pin.sym} 1820 30 0 0 {name=l115 lab=sa10}
C {lab_pin.sym} 1820 0 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 150 0 0 {name=MA10N model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 1820 120 0 0 {name=l117 lab=sa10}
C {lab_pin.sym} 1780 150 0 0 {name=l118 lab=arm_i}
C {lab_pin.sym} 1820 180 0 0 {name=l119 lab=sa10}
C {lab_pin.sym} 1820 150 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/rppd.sym} 1900 75 0 0 {name=RA10 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 45 0 0 {name=l121 lab=ca3}
C {lab_pin.sym} 1900 105 0 0 {name=l122 lab=sa10}
T {bit 3; 11u x 2u pair, 33 fF step, 3% of C1; 21 kohm bias} 1780 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MA11P model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l123 lab=sa11}
C {lab_pin.sym} 1980 0 0 0 {name=l124 lab=lo_in}
C {lab_pin.sym} 2020 30 0 0 {name=l125 lab=sa11}
C {lab_pin.sym} 2020 0 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 150 0 0 {name=MA11N model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 2020 120 0 0 {name=l127 lab=sa11}
C {lab_pin.sym} 1980 150 0 0 {name=l128 lab=arm_i}
C {lab_pin.sym} 2020 180 0 0 {name=l129 lab=sa11}
C {lab_pin.sym} 2020 150 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/rppd.sym} 2100 75 0 0 {name=RA11 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 45 0 0 {name=l131 lab=ca3}
C {lab_pin.sym} 2100 105 0 0 {name=l132 lab=sa11}
T {bit 3; 11u x 2u pair, 33 fF step, 3% of C1; 21 kohm bias} 1980 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=MA12P model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 2220 -30 0 0 {name=l133 lab=sa12}
C {lab_pin.sym} 2180 0 0 0 {name=l134 lab=lo_in}
C {lab_pin.sym} 2220 30 0 0 {name=l135 lab=sa12}
C {lab_pin.sym} 2220 0 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 150 0 0 {name=MA12N model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 2220 120 0 0 {name=l137 lab=sa12}
C {lab_pin.sym} 2180 150 0 0 {name=l138 lab=arm_i}
C {lab_pin.sym} 2220 180 0 0 {name=l139 lab=sa12}
C {lab_pin.sym} 2220 150 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/rppd.sym} 2300 75 0 0 {name=RA12 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 45 0 0 {name=l141 lab=ca3}
C {lab_pin.sym} 2300 105 0 0 {name=l142 lab=sa12}
T {bit 3; 11u x 2u pair, 33 fF step, 3% of C1; 21 kohm bias} 2180 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MA13P model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l143 lab=sa13}
C {lab_pin.sym} 2380 0 0 0 {name=l144 lab=lo_in}
C {lab_pin.sym} 2420 30 0 0 {name=l145 lab=sa13}
C {lab_pin.sym} 2420 0 0 0 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 150 0 0 {name=MA13N model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 2420 120 0 0 {name=l147 lab=sa13}
C {lab_pin.sym} 2380 150 0 0 {name=l148 lab=arm_i}
C {lab_pin.sym} 2420 180 0 0 {name=l149 lab=sa13}
C {lab_pin.sym} 2420 150 0 0 {name=l150 lab=vdd}
C {sg13g2_pr/rppd.sym} 2500 75 0 0 {name=RA13 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 45 0 0 {name=l151 lab=ca3}
C {lab_pin.sym} 2500 105 0 0 {name=l152 lab=sa13}
T {bit 3; 11u x 2u pair, 33 fF step, 3% of C1; 21 kohm bias} 2380 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=MA14P model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 2620 -30 0 0 {name=l153 lab=sa14}
C {lab_pin.sym} 2580 0 0 0 {name=l154 lab=lo_in}
C {lab_pin.sym} 2620 30 0 0 {name=l155 lab=sa14}
C {lab_pin.sym} 2620 0 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 150 0 0 {name=MA14N model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=4 m=1}
C {lab_pin.sym} 2620 120 0 0 {name=l157 lab=sa14}
C {lab_pin.sym} 2580 150 0 0 {name=l158 lab=arm_i}
C {lab_pin.sym} 2620 180 0 0 {name=l159 lab=sa14}
C {lab_pin.sym} 2620 150 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/rppd.sym} 2700 75 0 0 {name=RA14 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 45 0 0 {name=l161 lab=ca3}
C {lab_pin.sym} 2700 105 0 0 {name=l162 lab=sa14}
T {bit 3; 11u x 2u pair, 33 fF step, 3% of C1; 21 kohm bias} 2580 200 0 0 0.15 0.15 {}

T {Bank B across C2, the same unit scaled to C2} -300 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 500 0 0 {name=MB0P model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} -180 470 0 0 {name=l163 lab=sb0}
C {lab_pin.sym} -220 500 0 0 {name=l164 lab=mid_q}
C {lab_pin.sym} -180 530 0 0 {name=l165 lab=sb0}
C {lab_pin.sym} -180 500 0 0 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 650 0 0 {name=MB0N model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} -180 620 0 0 {name=l167 lab=sb0}
C {lab_pin.sym} -220 650 0 0 {name=l168 lab=arm_q}
C {lab_pin.sym} -180 680 0 0 {name=l169 lab=sb0}
C {lab_pin.sym} -180 650 0 0 {name=l170 lab=vdd}
C {sg13g2_pr/rppd.sym} -100 575 0 0 {name=RB0 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 545 0 0 {name=l171 lab=cb0}
C {lab_pin.sym} -100 605 0 0 {name=l172 lab=sb0}
T {bit 0; 7u x 2u pair, 21 fF step, 3% of C2; 21 kohm bias} -220 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MB1P model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 20 470 0 0 {name=l173 lab=sb1}
C {lab_pin.sym} -20 500 0 0 {name=l174 lab=mid_q}
C {lab_pin.sym} 20 530 0 0 {name=l175 lab=sb1}
C {lab_pin.sym} 20 500 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 650 0 0 {name=MB1N model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 20 620 0 0 {name=l177 lab=sb1}
C {lab_pin.sym} -20 650 0 0 {name=l178 lab=arm_q}
C {lab_pin.sym} 20 680 0 0 {name=l179 lab=sb1}
C {lab_pin.sym} 20 650 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/rppd.sym} 100 575 0 0 {name=RB1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 545 0 0 {name=l181 lab=cb1}
C {lab_pin.sym} 100 605 0 0 {name=l182 lab=sb1}
T {bit 1; 7u x 2u pair, 21 fF step, 3% of C2; 21 kohm bias} -20 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 500 0 0 {name=MB2P model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 220 470 0 0 {name=l183 lab=sb2}
C {lab_pin.sym} 180 500 0 0 {name=l184 lab=mid_q}
C {lab_pin.sym} 220 530 0 0 {name=l185 lab=sb2}
C {lab_pin.sym} 220 500 0 0 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 650 0 0 {name=MB2N model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 220 620 0 0 {name=l187 lab=sb2}
C {lab_pin.sym} 180 650 0 0 {name=l188 lab=arm_q}
C {lab_pin.sym} 220 680 0 0 {name=l189 lab=sb2}
C {lab_pin.sym} 220 650 0 0 {name=l190 lab=vdd}
C {sg13g2_pr/rppd.sym} 300 575 0 0 {name=RB2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 545 0 0 {name=l191 lab=cb1}
C {lab_pin.sym} 300 605 0 0 {name=l192 lab=sb2}
T {bit 1; 7u x 2u pair, 21 fF step, 3% of C2; 21 kohm bias} 180 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=MB3P model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 420 470 0 0 {name=l193 lab=sb3}
C {lab_pin.sym} 380 500 0 0 {name=l194 lab=mid_q}
C {lab_pin.sym} 420 530 0 0 {name=l195 lab=sb3}
C {lab_pin.sym} 420 500 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 650 0 0 {name=MB3N model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 420 620 0 0 {name=l197 lab=sb3}
C {lab_pin.sym} 380 650 0 0 {name=l198 lab=arm_q}
C {lab_pin.sym} 420 680 0 0 {name=l199 lab=sb3}
C {lab_pin.sym} 420 650 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/rppd.sym} 500 575 0 0 {name=RB3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 545 0 0 {name=l201 lab=cb2}
C {lab_pin.sym} 500 605 0 0 {name=l202 lab=sb3}
T {bit 2; 7u x 2u pair, 21 fF step, 3% of C2; 21 kohm bias} 380 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MB4P model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 620 470 0 0 {name=l203 lab=sb4}
C {lab_pin.sym} 580 500 0 0 {name=l204 lab=mid_q}
C {lab_pin.sym} 620 530 0 0 {name=l205 lab=sb4}
C {lab_pin.sym} 620 500 0 0 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 650 0 0 {name=MB4N model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 620 620 0 0 {name=l207 lab=sb4}
C {lab_pin.sym} 580 650 0 0 {name=l208 lab=arm_q}
C {lab_pin.sym} 620 680 0 0 {name=l209 lab=sb4}
C {lab_pin.sym} 620 650 0 0 {name=l210 lab=vdd}
C {sg13g2_pr/rppd.sym} 700 575 0 0 {name=RB4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 545 0 0 {name=l211 lab=cb2}
C {lab_pin.sym} 700 605 0 0 {name=l212 lab=sb4}
T {bit 2; 7u x 2u pair, 21 fF step, 3% of C2; 21 kohm bias} 580 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=MB5P model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 820 470 0 0 {name=l213 lab=sb5}
C {lab_pin.sym} 780 500 0 0 {name=l214 lab=mid_q}
C {lab_pin.sym} 820 530 0 0 {name=l215 lab=sb5}
C {lab_pin.sym} 820 500 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 650 0 0 {name=MB5N model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 820 620 0 0 {name=l217 lab=sb5}
C {lab_pin.sym} 780 650 0 0 {name=l218 lab=arm_q}
C {lab_pin.sym} 820 680 0 0 {name=l219 lab=sb5}
C {lab_pin.sym} 820 650 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/rppd.sym} 900 575 0 0 {name=RB5 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 545 0 0 {name=l221 lab=cb2}
C {lab_pin.sym} 900 605 0 0 {name=l222 lab=sb5}
T {bit 2; 7u x 2u pair, 21 fF step, 3% of C2; 21 kohm bias} 780 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 500 0 0 {name=MB6P model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 1020 470 0 0 {name=l223 lab=sb6}
C {lab_pin.sym} 980 500 0 0 {name=l224 lab=mid_q}
C {lab_pin.sym} 1020 530 0 0 {name=l225 lab=sb6}
C {lab_pin.sym} 1020 500 0 0 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 650 0 0 {name=MB6N model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 1020 620 0 0 {name=l227 lab=sb6}
C {lab_pin.sym} 980 650 0 0 {name=l228 lab=arm_q}
C {lab_pin.sym} 1020 680 0 0 {name=l229 lab=sb6}
C {lab_pin.sym} 1020 650 0 0 {name=l230 lab=vdd}
C {sg13g2_pr/rppd.sym} 1100 575 0 0 {name=RB6 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 545 0 0 {name=l231 lab=cb2}
C {lab_pin.sym} 1100 605 0 0 {name=l232 lab=sb6}
T {bit 2; 7u x 2u pair, 21 fF step, 3% of C2; 21 kohm bias} 980 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MB7P model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 1220 470 0 0 {name=l233 lab=sb7}
C {lab_pin.sym} 1180 500 0 0 {name=l234 lab=mid_q}
C {lab_pin.sym} 1220 530 0 0 {name=l235 lab=sb7}
C {lab_pin.sym} 1220 500 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 650 0 0 {name=MB7N model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 1220 620 0 0 {name=l237 lab=sb7}
C {lab_pin.sym} 1180 650 0 0 {name=l238 lab=arm_q}
C {lab_pin.sym} 1220 680 0 0 {name=l239 lab=sb7}
C {lab_pin.sym} 1220 650 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/rppd.sym} 1300 575 0 0 {name=RB7 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 545 0 0 {name=l241 lab=cb3}
C {lab_pin.sym} 1300 605 0 0 {name=l242 lab=sb7}
T {bit 3; 7u x 2u pair, 21 fF step, 3% of C2; 21 kohm bias} 1180 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 500 0 0 {name=MB8P model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 1420 470 0 0 {name=l243 lab=sb8}
C {lab_pin.sym} 1380 500 0 0 {name=l244 lab=mid_q}
C {lab_pin.sym} 1420 530 0 0 {name=l245 lab=sb8}
C {lab_pin.sym} 1420 500 0 0 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 650 0 0 {name=MB8N model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 1420 620 0 0 {name=l247 lab=sb8}
C {lab_pin.sym} 1380 650 0 0 {name=l248 lab=arm_q}
C {lab_pin.sym} 1420 680 0 0 {name=l249 lab=sb8}
C {lab_pin.sym} 1420 650 0 0 {name=l250 lab=vdd}
C {sg13g2_pr/rppd.sym} 1500 575 0 0 {name=RB8 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 545 0 0 {name=l251 lab=cb3}
C {lab_pin.sym} 1500 605 0 0 {name=l252 lab=sb8}
T {bit 3; 7u x 2u pair, 21 fF step, 3% of C2; 21 kohm bias} 1380 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 500 0 0 {name=MB9P model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 1620 470 0 0 {name=l253 lab=sb9}
C {lab_pin.sym} 1580 500 0 0 {name=l254 lab=mid_q}
C {lab_pin.sym} 1620 530 0 0 {name=l255 lab=sb9}
C {lab_pin.sym} 1620 500 0 0 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 650 0 0 {name=MB9N model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 1620 620 0 0 {name=l257 lab=sb9}
C {lab_pin.sym} 1580 650 0 0 {name=l258 lab=arm_q}
C {lab_pin.sym} 1620 680 0 0 {name=l259 lab=sb9}
C {lab_pin.sym} 1620 650 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/rppd.sym} 1700 575 0 0 {name=RB9 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 545 0 0 {name=l261 lab=cb3}
C {lab_pin.sym} 1700 605 0 0 {name=l262 lab=sb9}
T {bit 3; 7u x 2u pair, 21 fF step, 3% of C2; 21 kohm bias} 1580 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 500 0 0 {name=MB10P model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 1820 470 0 0 {name=l263 lab=sb10}
C {lab_pin.sym} 1780 500 0 0 {name=l264 lab=mid_q}
C {lab_pin.sym} 1820 530 0 0 {name=l265 lab=sb10}
C {lab_pin.sym} 1820 500 0 0 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 650 0 0 {name=MB10N model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 1820 620 0 0 {name=l267 lab=sb10}
C {lab_pin.sym} 1780 650 0 0 {name=l268 lab=arm_q}
C {lab_pin.sym} 1820 680 0 0 {name=l269 lab=sb10}
C {lab_pin.sym} 1820 650 0 0 {name=l270 lab=vdd}
C {sg13g2_pr/rppd.sym} 1900 575 0 0 {name=RB10 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 545 0 0 {name=l271 lab=cb3}
C {lab_pin.sym} 1900 605 0 0 {name=l272 lab=sb10}
T {bit 3; 7u x 2u pair, 21 fF step, 3% of C2; 21 kohm bias} 1780 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 500 0 0 {name=MB11P model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 2020 470 0 0 {name=l273 lab=sb11}
C {lab_pin.sym} 1980 500 0 0 {name=l274 lab=mid_q}
C {lab_pin.sym} 2020 530 0 0 {name=l275 lab=sb11}
C {lab_pin.sym} 2020 500 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 650 0 0 {name=MB11N model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 2020 620 0 0 {name=l277 lab=sb11}
C {lab_pin.sym} 1980 650 0 0 {name=l278 lab=arm_q}
C {lab_pin.sym} 2020 680 0 0 {name=l279 lab=sb11}
C {lab_pin.sym} 2020 650 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/rppd.sym} 2100 575 0 0 {name=RB11 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 545 0 0 {name=l281 lab=cb3}
C {lab_pin.sym} 2100 605 0 0 {name=l282 lab=sb11}
T {bit 3; 7u x 2u pair, 21 fF step, 3% of C2; 21 kohm bias} 1980 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 500 0 0 {name=MB12P model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 2220 470 0 0 {name=l283 lab=sb12}
C {lab_pin.sym} 2180 500 0 0 {name=l284 lab=mid_q}
C {lab_pin.sym} 2220 530 0 0 {name=l285 lab=sb12}
C {lab_pin.sym} 2220 500 0 0 {name=l286 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 650 0 0 {name=MB12N model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 2220 620 0 0 {name=l287 lab=sb12}
C {lab_pin.sym} 2180 650 0 0 {name=l288 lab=arm_q}
C {lab_pin.sym} 2220 680 0 0 {name=l289 lab=sb12}
C {lab_pin.sym} 2220 650 0 0 {name=l290 lab=vdd}
C {sg13g2_pr/rppd.sym} 2300 575 0 0 {name=RB12 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 545 0 0 {name=l291 lab=cb3}
C {lab_pin.sym} 2300 605 0 0 {name=l292 lab=sb12}
T {bit 3; 7u x 2u pair, 21 fF step, 3% of C2; 21 kohm bias} 2180 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 500 0 0 {name=MB13P model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 2420 470 0 0 {name=l293 lab=sb13}
C {lab_pin.sym} 2380 500 0 0 {name=l294 lab=mid_q}
C {lab_pin.sym} 2420 530 0 0 {name=l295 lab=sb13}
C {lab_pin.sym} 2420 500 0 0 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 650 0 0 {name=MB13N model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 2420 620 0 0 {name=l297 lab=sb13}
C {lab_pin.sym} 2380 650 0 0 {name=l298 lab=arm_q}
C {lab_pin.sym} 2420 680 0 0 {name=l299 lab=sb13}
C {lab_pin.sym} 2420 650 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/rppd.sym} 2500 575 0 0 {name=RB13 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 545 0 0 {name=l301 lab=cb3}
C {lab_pin.sym} 2500 605 0 0 {name=l302 lab=sb13}
T {bit 3; 7u x 2u pair, 21 fF step, 3% of C2; 21 kohm bias} 2380 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 500 0 0 {name=MB14P model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 2620 470 0 0 {name=l303 lab=sb14}
C {lab_pin.sym} 2580 500 0 0 {name=l304 lab=mid_q}
C {lab_pin.sym} 2620 530 0 0 {name=l305 lab=sb14}
C {lab_pin.sym} 2620 500 0 0 {name=l306 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 650 0 0 {name=MB14N model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=4 m=1}
C {lab_pin.sym} 2620 620 0 0 {name=l307 lab=sb14}
C {lab_pin.sym} 2580 650 0 0 {name=l308 lab=arm_q}
C {lab_pin.sym} 2620 680 0 0 {name=l309 lab=sb14}
C {lab_pin.sym} 2620 650 0 0 {name=l310 lab=vdd}
C {sg13g2_pr/rppd.sym} 2700 575 0 0 {name=RB14 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 545 0 0 {name=l311 lab=cb3}
C {lab_pin.sym} 2700 605 0 0 {name=l312 lab=sb14}
T {bit 3; 7u x 2u pair, 21 fF step, 3% of C2; 21 kohm bias} 2580 700 0 0 0.15 0.15 {}

