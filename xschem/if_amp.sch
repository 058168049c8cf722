v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {if_amp.sch  Fully differential IF amplifier, gain of -2} -200 -1000 0 0 0.5 0.5 {}
T {fbp/fbn carry the feedback resistors and the common-mode sense, so opening them opens both loops} -200 -960 0 0 0.3 0.3 {}
T {At the top level fbp is tied to outp and fbn to outn} -200 -930 0 0 0.3 0.3 {}
C {iopin.sym} -300 -860 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -840 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -820 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 -800 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 -780 0 0 {name=p5 lab=fbp}
C {iopin.sym} -300 -760 0 0 {name=p6 lab=fbn}
C {iopin.sym} -300 -740 0 0 {name=p7 lab=swap}
C {iopin.sym} -300 -720 0 0 {name=p8 lab=swapb}
C {iopin.sym} -300 -700 0 0 {name=p9 lab=ibias}
C {iopin.sym} -300 -680 0 0 {name=p10 lab=vcm}
C {iopin.sym} -300 -660 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 -640 0 0 {name=p12 lab=vss}
T {cross switch} -200 -620 0 0 0.3 0.3 {}
T {PMOS carries most of the signal at the 1.9 to 2.3 V input level, where the NMOS has little overdrive} -200 -595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -500 0 0 {name=MPSA model=sg13_hv_pmos w=96u l=0.45u ng=12 m=1 spiceprefix=X}
C {lab_pin.sym} -180 -470 0 0 {name=l1 lab=sp}
C {lab_pin.sym} -220 -500 0 0 {name=l2 lab=swap}
C {lab_pin.sym} -180 -530 0 0 {name=l3 lab=inp}
C {lab_pin.sym} -180 -500 0 0 {name=l4 lab=vdd}
T {about 65 ohm, under 2 % of RIP} -160 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -380 0 0 {name=MNSA model=sg13_hv_nmos w=10u l=0.45u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} -180 -410 0 0 {name=l5 lab=sp}
C {lab_pin.sym} -220 -380 0 0 {name=l6 lab=swapb}
C {lab_pin.sym} -180 -350 0 0 {name=l7 lab=inp}
C {lab_pin.sym} -180 -380 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -500 0 0 {name=MPSB model=sg13_hv_pmos w=96u l=0.45u ng=12 m=1 spiceprefix=X}
C {lab_pin.sym} 40 -470 0 0 {name=l9 lab=sn}
C {lab_pin.sym} 0 -500 0 0 {name=l10 lab=swap}
C {lab_pin.sym} 40 -530 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 40 -500 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -380 0 0 {name=MNSB model=sg13_hv_nmos w=10u l=0.45u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 40 -410 0 0 {name=l13 lab=sn}
C {lab_pin.sym} 0 -380 0 0 {name=l14 lab=swapb}
C {lab_pin.sym} 40 -350 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 40 -380 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -500 0 0 {name=MPSC model=sg13_hv_pmos w=96u l=0.45u ng=12 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -470 0 0 {name=l17 lab=sn}
C {lab_pin.sym} 220 -500 0 0 {name=l18 lab=swapb}
C {lab_pin.sym} 260 -530 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 260 -500 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -380 0 0 {name=MNSC model=sg13_hv_nmos w=10u l=0.45u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -410 0 0 {name=l21 lab=sn}
C {lab_pin.sym} 220 -380 0 0 {name=l22 lab=swap}
C {lab_pin.sym} 260 -350 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 260 -380 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -500 0 0 {name=MPSD model=sg13_hv_pmos w=96u l=0.45u ng=12 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -470 0 0 {name=l25 lab=sp}
C {lab_pin.sym} 440 -500 0 0 {name=l26 lab=swapb}
C {lab_pin.sym} 480 -530 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 480 -500 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -380 0 0 {name=MNSD model=sg13_hv_nmos w=10u l=0.45u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -410 0 0 {name=l29 lab=sp}
C {lab_pin.sym} 440 -380 0 0 {name=l30 lab=swap}
C {lab_pin.sym} 480 -350 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 480 -380 0 0 {name=l32 lab=vss}
T {SA, SB straight (swap low), SC, SD crossed} -200 -310 0 0 0.2 0.2 {}
T {input and feedback network} 700 -620 0 0 0.3 0.3 {}
T {CFP and CFN cancel the summing-node pole and are worth about 18 degrees of margin at ff} 700 -595 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -500 0 0 {name=RIP w=1u l=15.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -530 0 0 {name=l33 lab=sp}
C {lab_pin.sym} 700 -470 0 0 {name=l34 lab=xp}
T {4 kohm} 720 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 850 -500 0 0 {name=RIN w=1u l=15.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 -530 0 0 {name=l35 lab=sn}
C {lab_pin.sym} 850 -470 0 0 {name=l36 lab=xn}
C {sg13g2_pr/rppd.sym} 1000 -500 0 0 {name=RFP w=1u l=30.68u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -530 0 0 {name=l37 lab=xp}
C {lab_pin.sym} 1000 -470 0 0 {name=l38 lab=fbp}
T {8 kohm, gain of -2} 1020 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1150 -500 0 0 {name=RFN w=1u l=30.68u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 -530 0 0 {name=l39 lab=xn}
C {lab_pin.sym} 1150 -470 0 0 {name=l40 lab=fbn}
C {sg13g2_pr/cap_cmim.sym} 1300 -500 0 0 {name=CFP model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -530 0 0 {name=l41 lab=xp}
C {lab_pin.sym} 1300 -470 0 0 {name=l42 lab=fbp}
T {50 fF} 1320 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 -500 0 0 {name=CFN model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -530 0 0 {name=l43 lab=xn}
C {lab_pin.sym} 1450 -470 0 0 {name=l44 lab=fbn}
T {bias mirror} -200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=MB model=sg13_hv_nmos w=2u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l45 lab=ibias}
C {lab_pin.sym} -220 0 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} -180 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} -180 0 0 0 {name=l48 lab=vss}
T {unit, 20 uA PTAT} -160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 0 0 0 {name=MT1 model=sg13_hv_nmos w=2u l=0.5u ng=1 m=18 spiceprefix=X}
C {lab_pin.sym} 40 -30 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 0 0 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 40 30 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 40 0 0 0 {name=l52 lab=vss}
T {390 uA tail} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=MT2 model=sg13_hv_nmos w=2u l=0.5u ng=1 m=4 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l53 lab=ctail}
C {lab_pin.sym} 220 0 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 260 30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l56 lab=vss}
T {75 uA tail} 280 -20 0 0 0.2 0.2 {}
T {first stage} 500 -120 0 0 0.3 0.3 {}
T {RCN and RCP return the stage common mode to the load gates, so the loads bias themselves} 500 -95 0 0 0.2 0.2 {}
T {Keep RCN and RCP near 30 kohm. At 60 kohm the cmx pole cuts the common-mode margin below 45 degrees} 500 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 150 0 0 {name=M1 model=sg13_hv_nmos w=40u l=0.45u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=l57 lab=s1n}
C {lab_pin.sym} 480 150 0 0 {name=l58 lab=xp}
C {lab_pin.sym} 520 180 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 520 150 0 0 {name=l60 lab=vss}
T {2.0 mS, moderate inversion} 540 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 150 0 0 {name=M2 model=sg13_hv_nmos w=40u l=0.45u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 740 120 0 0 {name=l61 lab=s1p}
C {lab_pin.sym} 700 150 0 0 {name=l62 lab=xn}
C {lab_pin.sym} 740 180 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 740 150 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=ML1 model=sg13_hv_pmos w=32u l=0.45u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l65 lab=s1n}
C {lab_pin.sym} 480 0 0 0 {name=l66 lab=cmx}
C {lab_pin.sym} 520 -30 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l68 lab=vdd}
T {unit of the M6 mirror} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=ML2 model=sg13_hv_pmos w=32u l=0.45u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l69 lab=s1p}
C {lab_pin.sym} 700 0 0 0 {name=l70 lab=cmx}
C {lab_pin.sym} 740 -30 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/rppd.sym} 940 0 0 0 {name=RCN w=0.5u l=58.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 -30 0 0 {name=l73 lab=s1n}
C {lab_pin.sym} 940 30 0 0 {name=l74 lab=cmx}
T {30 kohm} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1060 0 0 0 {name=RCP w=0.5u l=58.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l75 lab=s1p}
C {lab_pin.sym} 1060 30 0 0 {name=l76 lab=cmx}
T {second stage} 1500 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M6P model=sg13_hv_pmos w=32u l=0.45u ng=4 m=4 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 1480 0 0 0 {name=l78 lab=s1p}
C {lab_pin.sym} 1520 -30 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l80 lab=vdd}
T {4 units, 0.79 mA} 1540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 0 0 0 {name=M6N model=sg13_hv_pmos w=32u l=0.45u ng=4 m=4 spiceprefix=X}
C {lab_pin.sym} 1740 30 0 0 {name=l81 lab=outn}
C {lab_pin.sym} 1700 0 0 0 {name=l82 lab=s1n}
C {lab_pin.sym} 1740 -30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1740 0 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=M7P model=sg13_hv_nmos w=2u l=0.5u ng=1 m=31 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 1480 150 0 0 {name=l86 lab=ibias}
C {lab_pin.sym} 1520 180 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1520 150 0 0 {name=l88 lab=vss}
T {0.67 mA fixed} 1540 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 150 0 0 {name=M7N model=sg13_hv_nmos w=2u l=0.5u ng=1 m=31 spiceprefix=X}
C {lab_pin.sym} 1740 120 0 0 {name=l89 lab=outn}
C {lab_pin.sym} 1700 150 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 1740 180 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1740 150 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 150 0 0 {name=M8P model=sg13_hv_nmos w=2u l=0.5u ng=1 m=12 spiceprefix=X}
C {lab_pin.sym} 1960 120 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 1920 150 0 0 {name=l94 lab=ncm}
C {lab_pin.sym} 1960 180 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1960 150 0 0 {name=l96 lab=vss}
T {0.25 mA steered by M14} 1980 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 150 0 0 {name=M8N model=sg13_hv_nmos w=2u l=0.5u ng=1 m=12 spiceprefix=X}
C {lab_pin.sym} 2180 120 0 0 {name=l97 lab=outn}
C {lab_pin.sym} 2140 150 0 0 {name=l98 lab=ncm}
C {lab_pin.sym} 2180 180 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2180 150 0 0 {name=l100 lab=vss}
C {sg13g2_pr/rppd.sym} 1940 0 0 0 {name=RZP w=2u l=7.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1940 -30 0 0 {name=l101 lab=s1p}
C {lab_pin.sym} 1940 30 0 0 {name=l102 lab=zp}
T {1 kohm, zero into the left half plane} 1960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2060 0 0 0 {name=RZN w=2u l=7.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 -30 0 0 {name=l103 lab=s1n}
C {lab_pin.sym} 2060 30 0 0 {name=l104 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 2180 0 0 0 {name=CCP model=cap_cmim w=12.11u l=12.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l105 lab=zp}
C {lab_pin.sym} 2180 30 0 0 {name=l106 lab=outp}
T {0.22 pF} 2200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=CCN model=cap_cmim w=12.11u l=12.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=l107 lab=zn}
C {lab_pin.sym} 2300 30 0 0 {name=l108 lab=outn}
T {common-mode feedback} 500 380 0 0 0.3 0.3 {}
T {CSP and CSN bypass the sense resistors. Without them the cms pole near 300 MHz costs 20 degrees} 500 405 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 500 0 0 {name=RSP w=0.5u l=77.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 470 0 0 {name=l109 lab=fbp}
C {lab_pin.sym} 500 530 0 0 {name=l110 lab=cms}
T {40 kohm} 520 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 500 0 0 {name=RSN w=0.5u l=77.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 470 0 0 {name=l111 lab=fbn}
C {lab_pin.sym} 620 530 0 0 {name=l112 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 740 500 0 0 {name=CSP model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 740 470 0 0 {name=l113 lab=fbp}
C {lab_pin.sym} 740 530 0 0 {name=l114 lab=cms}
T {80 fF} 760 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 500 0 0 {name=CSN model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 860 470 0 0 {name=l115 lab=fbn}
C {lab_pin.sym} 860 530 0 0 {name=l116 lab=cms}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 650 0 0 {name=M9 model=sg13_hv_nmos w=20u l=0.5u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 620 0 0 {name=l117 lab=c1}
C {lab_pin.sym} 980 650 0 0 {name=l118 lab=cms}
C {lab_pin.sym} 1020 680 0 0 {name=l119 lab=ctail}
C {lab_pin.sym} 1020 650 0 0 {name=l120 lab=vss}
T {low overdrive for MT2 headroom} 1040 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 650 0 0 {name=M10 model=sg13_hv_nmos w=20u l=0.5u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 620 0 0 {name=l121 lab=c2}
C {lab_pin.sym} 1200 650 0 0 {name=l122 lab=vcm}
C {lab_pin.sym} 1240 680 0 0 {name=l123 lab=ctail}
C {lab_pin.sym} 1240 650 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 500 0 0 {name=M11 model=sg13_hv_pmos w=10u l=0.5u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 530 0 0 {name=l125 lab=c1}
C {lab_pin.sym} 980 500 0 0 {name=l126 lab=c1}
C {lab_pin.sym} 1020 470 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1020 500 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 500 0 0 {name=M12 model=sg13_hv_pmos w=10u l=0.5u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 530 0 0 {name=l129 lab=c2}
C {lab_pin.sym} 1200 500 0 0 {name=l130 lab=c2}
C {lab_pin.sym} 1240 470 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1240 500 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 500 0 0 {name=M13 model=sg13_hv_pmos w=10u l=0.5u ng=2 m=2 spiceprefix=X}
C {lab_pin.sym} 1460 530 0 0 {name=l133 lab=ncm}
C {lab_pin.sym} 1420 500 0 0 {name=l134 lab=c1}
C {lab_pin.sym} 1460 470 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1460 500 0 0 {name=l136 lab=vdd}
T {2x, puts the M14 pole near 1 GHz} 1480 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 650 0 0 {name=M14 model=sg13_hv_nmos w=2u l=0.5u ng=1 m=4 spiceprefix=X}
C {lab_pin.sym} 1460 620 0 0 {name=l137 lab=ncm}
C {lab_pin.sym} 1420 650 0 0 {name=l138 lab=ncm}
C {lab_pin.sym} 1460 680 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1460 650 0 0 {name=l140 lab=vss}
T {1:3 into M8P, M8N} 1480 630 0 0 0.2 0.2 {}
T {wire loads} -200 800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -200 900 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -200 870 0 0 {name=l141 lab=xp}
C {lab_pin.sym} -200 930 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 900 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -100 870 0 0 {name=l143 lab=xn}
C {lab_pin.sym} -100 930 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l145 lab=s1p}
C {lab_pin.sym} 0 930 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 900 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 870 0 0 {name=l147 lab=s1n}
C {lab_pin.sym} 100 930 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 900 0 0 {name=CW5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l149 lab=outp}
C {lab_pin.sym} 200 930 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 900 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l151 lab=outn}
C {lab_pin.sym} 300 930 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=CW7 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l153 lab=sp}
C {lab_pin.sym} 400 930 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 900 0 0 {name=CW8 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l155 lab=sn}
C {lab_pin.sym} 500 930 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l157 lab=cms}
C {lab_pin.sym} 600 930 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 900 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 870 0 0 {name=l159 lab=ncm}
C {lab_pin.sym} 700 930 0 0 {name=l160 lab=vss}
