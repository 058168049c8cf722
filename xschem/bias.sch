v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  Bias currents and base rails} -200 -700 0 0 0.5 0.5 {}
T {vb_lo and vb_casc hang from vdd through resistors, so they hold their levels whether or not ibias is present} -200 -660 0 0 0.3 0.3 {}
T {vb_rf, vb_pair and vcm_if have 300 kohm pull-ups that keep a few uA in their diodes when ibias is absent} -200 -630 0 0 0.3 0.3 {}
T {rppd values: R = 140 + 520 l/um ohm at w = 0.5 um} -200 -600 0 0 0.3 0.3 {}
C {iopin.sym} -300 -560 0 0 {name=p1 lab=ibias}
C {iopin.sym} -300 -540 0 0 {name=p2 lab=vb_rf}
C {iopin.sym} -300 -520 0 0 {name=p3 lab=vb_lo}
C {iopin.sym} -300 -500 0 0 {name=p4 lab=vb_casc}
C {iopin.sym} -300 -480 0 0 {name=p5 lab=vb_pair}
C {iopin.sym} -300 -460 0 0 {name=p6 lab=vcm_if}
C {iopin.sym} -300 -440 0 0 {name=p7 lab=idac}
C {iopin.sym} -300 -420 0 0 {name=p8 lab=iif_i}
C {iopin.sym} -300 -400 0 0 {name=p9 lab=iif_q}
C {iopin.sym} -300 -380 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 -360 0 0 {name=p11 lab=vss}
T {input mirror} -100 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -150 0 0 {name=MN0 model=sg13_hv_nmos w=2u l=2u ng=1 m=10 spiceprefix=X}
C {lab_pin.sym} -80 -180 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -120 -150 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -80 -120 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -80 -150 0 0 {name=l4 lab=vss}
T {10 uA a unit, 0.35 V overdrive} -60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -150 0 0 {name=MN1 model=sg13_hv_nmos w=2u l=2u ng=1 m=10 spiceprefix=X}
C {lab_pin.sym} 170 -180 0 0 {name=l5 lab=pd}
C {lab_pin.sym} 130 -150 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 170 -120 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 170 -150 0 0 {name=l8 lab=vss}
T {1:1 into the PMOS diode} 190 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -250 0 0 {name=MP0 model=sg13_hv_pmos w=4u l=1u ng=1 m=10 spiceprefix=X}
C {lab_pin.sym} 170 -280 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 130 -250 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 170 -220 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 170 -250 0 0 {name=l12 lab=vdd}
T {10 uA a unit, 0.3 V overdrive for headroom at 2.7 V} 190 -270 0 0 0.2 0.2 {}
T {PMOS legs} 400 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=MPD model=sg13_hv_pmos w=4u l=1u ng=1 m=10 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 380 -250 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 420 -220 0 0 {name=l15 lab=idac}
C {lab_pin.sym} 420 -250 0 0 {name=l16 lab=vdd}
T {100 uA balun DAC reference} 440 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -250 0 0 {name=MPI model=sg13_hv_pmos w=4u l=1u ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 670 -280 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 630 -250 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 670 -220 0 0 {name=l19 lab=iif_i}
C {lab_pin.sym} 670 -250 0 0 {name=l20 lab=vdd}
T {20 uA to IF amplifier I} 690 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -250 0 0 {name=MPQ model=sg13_hv_pmos w=4u l=1u ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 920 -280 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 880 -250 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 920 -220 0 0 {name=l23 lab=iif_q}
C {lab_pin.sym} 920 -250 0 0 {name=l24 lab=vdd}
T {20 uA to IF amplifier Q} 940 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -250 0 0 {name=MPR model=sg13_hv_pmos w=4u l=1u ng=1 m=10 spiceprefix=X}
C {lab_pin.sym} 1170 -280 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1130 -250 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 1170 -220 0 0 {name=l27 lab=vb_rf}
C {lab_pin.sym} 1170 -250 0 0 {name=l28 lab=vdd}
T {100 uA into the RF replica} 1190 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -250 0 0 {name=MPP model=sg13_hv_pmos w=4u l=1u ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1380 -250 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 1420 -220 0 0 {name=l31 lab=vb_pair}
C {lab_pin.sym} 1420 -250 0 0 {name=l32 lab=vdd}
T {20 uA into the vb_pair diode} 1440 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 -250 0 0 {name=MPC model=sg13_hv_pmos w=4u l=1u ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 1670 -280 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1630 -250 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 1670 -220 0 0 {name=l35 lab=vcm_if}
C {lab_pin.sym} 1670 -250 0 0 {name=l36 lab=vdd}
T {20 uA into the vcm_if diode} 1690 -270 0 0 0.2 0.2 {}
T {vb_rf replica of Q3 over Q1} 400 -30 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=RSR w=0.5e-6 l=576.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 400 130 0 0 {name=l38 lab=vb_rf}
T {300 kohm hold} 420 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 100 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 70 0 0 {name=l39 lab=vb_rf}
C {lab_pin.sym} 580 100 0 0 {name=l40 lab=vb_rf}
C {lab_pin.sym} 620 130 0 0 {name=l41 lab=rf2}
C {lab_pin.sym} 620 100 0 0 {name=l42 lab=vss}
T {Q3 replica, 0.1 mA a finger} 640 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 250 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 220 0 0 {name=l43 lab=rf2}
C {lab_pin.sym} 580 250 0 0 {name=l44 lab=rf2}
C {lab_pin.sym} 620 280 0 0 {name=l45 lab=rf3}
C {lab_pin.sym} 620 250 0 0 {name=l46 lab=vss}
T {Q1 replica, 0.1 mA a finger} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RRF w=0.5e-6 l=0.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l47 lab=rf3}
C {lab_pin.sym} 600 430 0 0 {name=l48 lab=vss}
T {500 ohm, 8 x 62.5 ohm of Q1} 620 390 0 0 0.2 0.2 {}
T {vb_lo, 2 Vbe over a vdd divider} 1000 -30 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=RTL w=0.5e-6 l=36.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1000 130 0 0 {name=l50 lab=vb_lo}
T {19.3 kohm, about 30 uA} 1020 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 100 0 0 {name=QL1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 70 0 0 {name=l51 lab=vb_lo}
C {lab_pin.sym} 1180 100 0 0 {name=l52 lab=vb_lo}
C {lab_pin.sym} 1220 130 0 0 {name=l53 lab=lo2}
C {lab_pin.sym} 1220 100 0 0 {name=l54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 250 0 0 {name=QL2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 220 0 0 {name=l55 lab=lo2}
C {lab_pin.sym} 1180 250 0 0 {name=l56 lab=lo2}
C {lab_pin.sym} 1220 280 0 0 {name=l57 lab=lo3}
C {lab_pin.sym} 1220 250 0 0 {name=l58 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RBL w=0.5e-6 l=59.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l59 lab=lo3}
C {lab_pin.sym} 1200 430 0 0 {name=l60 lab=vss}
T {31 kohm, vdd slope 0.6} 1220 390 0 0 0.2 0.2 {}
T {vb_casc, Vbe over a vdd divider} 1600 -30 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1600 100 0 0 {name=RTC w=0.5e-6 l=18.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 70 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1600 130 0 0 {name=l62 lab=vb_casc}
T {10 kohm, vb_casc about vdd - 0.31 V} 1620 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 100 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 70 0 0 {name=l63 lab=vb_casc}
C {lab_pin.sym} 1780 100 0 0 {name=l64 lab=vb_casc}
C {lab_pin.sym} 1820 130 0 0 {name=l65 lab=ca2}
C {lab_pin.sym} 1820 100 0 0 {name=l66 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 250 0 0 {name=RBC w=0.5e-6 l=118.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 220 0 0 {name=l67 lab=ca2}
C {lab_pin.sym} 1800 280 0 0 {name=l68 lab=vss}
T {62 kohm, vdd slope 0.86} 1820 240 0 0 0.2 0.2 {}
T {vb_pair} 2200 -30 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2200 100 0 0 {name=RSP w=0.5e-6 l=576.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 70 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2200 130 0 0 {name=l70 lab=vb_pair}
T {300 kohm hold} 2220 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 100 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 70 0 0 {name=l71 lab=vb_pair}
C {lab_pin.sym} 2380 100 0 0 {name=l72 lab=vb_pair}
C {lab_pin.sym} 2420 130 0 0 {name=l73 lab=pa2}
C {lab_pin.sym} 2420 100 0 0 {name=l74 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 250 0 0 {name=RAP w=0.5e-6 l=29.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 220 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2400 280 0 0 {name=l76 lab=pa2}
T {15.2 kohm, vdd slope 0.24. The divider carries 150 uA, so vb_pair falls only 0.12 V when ibias is gone and the balun pair Vce stays under 1.5 V.} 2420 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 250 0 0 {name=RBP w=0.5e-6 l=8.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 220 0 0 {name=l77 lab=pa2}
C {lab_pin.sym} 2600 280 0 0 {name=l78 lab=vss}
T {4.8 kohm} 2620 240 0 0 0.2 0.2 {}
T {vcm_if} 2900 -30 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2900 100 0 0 {name=RSV w=0.5e-6 l=576.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 70 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2900 130 0 0 {name=l80 lab=vcm_if}
T {300 kohm hold} 2920 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3100 100 0 0 {name=QV1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3120 70 0 0 {name=l81 lab=vcm_if}
C {lab_pin.sym} 3080 100 0 0 {name=l82 lab=vcm_if}
C {lab_pin.sym} 3120 130 0 0 {name=l83 lab=cm2}
C {lab_pin.sym} 3120 100 0 0 {name=l84 lab=vss}
C {sg13g2_pr/rppd.sym} 3100 250 0 0 {name=RBV w=0.5e-6 l=44.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 220 0 0 {name=l85 lab=cm2}
C {lab_pin.sym} 3100 280 0 0 {name=l86 lab=vss}
T {23.5 kohm, Vbe plus PTAT drop is flat} 3120 240 0 0 0.2 0.2 {}
T {rail decoupling} 400 550 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 650 0 0 {name=CDR model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 620 0 0 {name=l87 lab=vb_rf}
C {lab_pin.sym} 400 680 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 650 0 0 {name=CDL model=cap_cmim w=30e-6 l=30e-6 spiceprefix=X m=1}
C {lab_pin.sym} 600 620 0 0 {name=l89 lab=vb_lo}
C {lab_pin.sym} 600 680 0 0 {name=l90 lab=vss}
T {quad base currents carry LO harmonics} 620 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 650 0 0 {name=CDC model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X m=1}
C {lab_pin.sym} 800 620 0 0 {name=l91 lab=vb_casc}
C {lab_pin.sym} 800 680 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 650 0 0 {name=CDP model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1000 620 0 0 {name=l93 lab=vb_pair}
C {lab_pin.sym} 1000 680 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 650 0 0 {name=CDV model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1200 620 0 0 {name=l95 lab=vcm_if}
C {lab_pin.sym} 1200 680 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 650 0 0 {name=CDG model=cap_cmim w=10e-6 l=10e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1400 620 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1400 680 0 0 {name=l98 lab=pd}
T {holds the PMOS gates to vdd} 1420 640 0 0 0.2 0.2 {}
T {wire loads} 400 800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=CW1 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l99 lab=vb_rf}
C {lab_pin.sym} 400 930 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 550 900 0 0 {name=CW2 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 550 870 0 0 {name=l101 lab=vb_lo}
C {lab_pin.sym} 550 930 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 900 0 0 {name=CW3 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 700 870 0 0 {name=l103 lab=vb_casc}
C {lab_pin.sym} 700 930 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 850 900 0 0 {name=CW4 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 850 870 0 0 {name=l105 lab=vb_pair}
C {lab_pin.sym} 850 930 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=CW5 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l107 lab=vcm_if}
C {lab_pin.sym} 1000 930 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1150 900 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1150 870 0 0 {name=l109 lab=idac}
C {lab_pin.sym} 1150 930 0 0 {name=l110 lab=vss}
