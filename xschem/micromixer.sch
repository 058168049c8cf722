v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {micromixer.sch  Class-AB micromixer RF input stage} -200 -700 0 0 0.5 0.5 {}
T {Q3 common base and Q1 diode share the RF current; Q2 mirrors Q1 into buffer Q4} -200 -660 0 0 0.3 0.3 {}
T {Rs tops up the 1/(2gm) input to 50 ohm, so the differential output current is the pin voltage over 50 ohm} -200 -630 0 0 0.3 0.3 {}
C {iopin.sym} -300 -560 0 0 {name=p1 lab=rf_in}
C {iopin.sym} -300 -540 0 0 {name=p2 lab=oip_i}
C {iopin.sym} -300 -520 0 0 {name=p3 lab=oin_i}
C {iopin.sym} -300 -500 0 0 {name=p4 lab=oip_q}
C {iopin.sym} -300 -480 0 0 {name=p5 lab=oin_q}
C {iopin.sym} -300 -460 0 0 {name=p6 lab=vb_rf}
C {iopin.sym} -300 -440 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -420 0 0 {name=p8 lab=vss}

C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=RS w=8e-6 l=0.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -130 0 0 {name=l1 lab=rf_in}
C {lab_pin.sym} -100 -70 0 0 {name=l2 lab=rf_int}
T {26 ohm, wide for low contact spread} -80 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=rf_int}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=rf_int}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=e1}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=vss}
T {Nx=8, 0.1 mA per finger as in the bias replica} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R1 w=4e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l7 lab=e1}
C {lab_pin.sym} 0 130 0 0 {name=l8 lab=vss}
T {62.5 ohm, 50 mV at 0.8 mA, replica has 8x} 20 90 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=c2}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=rf_int}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=e2}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vss}
T {mirror of Q1, equal degeneration} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=R2 w=4e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 0 {name=l13 lab=e2}
C {lab_pin.sym} 300 130 0 0 {name=l14 lab=vss}

C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -330 0 0 {name=l15 lab=oin_i}
C {lab_pin.sym} -20 -300 0 0 {name=l16 lab=vb_rf}
C {lab_pin.sym} 20 -270 0 0 {name=l17 lab=rf_int}
C {lab_pin.sym} 20 -300 0 0 {name=l18 lab=vss}
T {half of Q3 for quad I} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 150 -300 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 170 -330 0 0 {name=l19 lab=oin_q}
C {lab_pin.sym} 130 -300 0 0 {name=l20 lab=vb_rf}
C {lab_pin.sym} 170 -270 0 0 {name=l21 lab=rf_int}
C {lab_pin.sym} 170 -300 0 0 {name=l22 lab=vss}
T {half of Q3 for quad Q} 190 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 300 -300 0 0 {name=Q4A model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 320 -330 0 0 {name=l23 lab=oip_i}
C {lab_pin.sym} 280 -300 0 0 {name=l24 lab=vb_rf}
C {lab_pin.sym} 320 -270 0 0 {name=l25 lab=c2}
C {lab_pin.sym} 320 -300 0 0 {name=l26 lab=vss}
T {buffer keeps Q2 under 1.2 V} 340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 450 -300 0 0 {name=Q4B model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 470 -330 0 0 {name=l27 lab=oip_q}
C {lab_pin.sym} 430 -300 0 0 {name=l28 lab=vb_rf}
C {lab_pin.sym} 470 -270 0 0 {name=l29 lab=c2}
C {lab_pin.sym} 470 -300 0 0 {name=l30 lab=vss}

C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CDEC model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l31 lab=vb_rf}
C {lab_pin.sym} 600 -270 0 0 {name=l32 lab=vss}
T {about 1.4 pF, holds the common-base rail at RF} 620 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l33 lab=rf_int}
C {lab_pin.sym} 700 30 0 0 {name=l34 lab=vss}
T {pad route and four emitters} 720 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l35 lab=c2}
C {lab_pin.sym} 800 30 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l37 lab=oip_i}
C {lab_pin.sym} 900 30 0 0 {name=l38 lab=vss}
T {routes to the quads} 920 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l39 lab=oin_i}
C {lab_pin.sym} 1000 30 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l41 lab=oip_q}
C {lab_pin.sym} 1100 30 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l43 lab=oin_q}
C {lab_pin.sym} 1200 30 0 0 {name=l44 lab=vss}
