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
T {Nx=8, 0.1 mA per finger as in the bias replica. Drawn as eight Nx=1 units in a common centroid with Q2, which lvs matches to this device. The extraction is merged back into it, because eight units would cost 63 equations more in every bench} 40 -20 0 0 0.2 0.2 {}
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

C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q3A1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -330 0 0 {name=l101 lab=oin_i}
C {lab_pin.sym} -20 -300 0 0 {name=l102 lab=vb_rf}
C {lab_pin.sym} 20 -270 0 0 {name=l103 lab=rf_int}
C {lab_pin.sym} 20 -300 0 0 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q3A2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=l105 lab=oin_i}
C {lab_pin.sym} -20 200 0 0 {name=l106 lab=vb_rf}
C {lab_pin.sym} 20 230 0 0 {name=l107 lab=rf_int}
C {lab_pin.sym} 20 200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q3A3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 0 {name=l109 lab=oin_i}
C {lab_pin.sym} -20 300 0 0 {name=l110 lab=vb_rf}
C {lab_pin.sym} 20 330 0 0 {name=l111 lab=rf_int}
C {lab_pin.sym} 20 300 0 0 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q3A4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 0 {name=l113 lab=oin_i}
C {lab_pin.sym} -20 400 0 0 {name=l114 lab=vb_rf}
C {lab_pin.sym} 20 430 0 0 {name=l115 lab=rf_int}
C {lab_pin.sym} 20 400 0 0 {name=l116 lab=vss}
T {half of Q3 for quad I, four Nx=1 devices (Q3A1 to Q3A4). The kit draws each npn13G2's area with 10% sigma whatever its Nx, so one Nx=4 device per half would split the RF current between the quads with a 14% sigma.} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 150 -300 0 0 {name=Q3B1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 170 -330 0 0 {name=l117 lab=oin_q}
C {lab_pin.sym} 130 -300 0 0 {name=l118 lab=vb_rf}
C {lab_pin.sym} 170 -270 0 0 {name=l119 lab=rf_int}
C {lab_pin.sym} 170 -300 0 0 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 200 0 0 {name=Q3B2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 170 170 0 0 {name=l121 lab=oin_q}
C {lab_pin.sym} 130 200 0 0 {name=l122 lab=vb_rf}
C {lab_pin.sym} 170 230 0 0 {name=l123 lab=rf_int}
C {lab_pin.sym} 170 200 0 0 {name=l124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 300 0 0 {name=Q3B3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 170 270 0 0 {name=l125 lab=oin_q}
C {lab_pin.sym} 130 300 0 0 {name=l126 lab=vb_rf}
C {lab_pin.sym} 170 330 0 0 {name=l127 lab=rf_int}
C {lab_pin.sym} 170 300 0 0 {name=l128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 400 0 0 {name=Q3B4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 170 370 0 0 {name=l129 lab=oin_q}
C {lab_pin.sym} 130 400 0 0 {name=l130 lab=vb_rf}
C {lab_pin.sym} 170 430 0 0 {name=l131 lab=rf_int}
C {lab_pin.sym} 170 400 0 0 {name=l132 lab=vss}
T {half of Q3 for quad Q, as Q3A} 190 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 300 -300 0 0 {name=Q4A1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -330 0 0 {name=l133 lab=oip_i}
C {lab_pin.sym} 280 -300 0 0 {name=l134 lab=vb_rf}
C {lab_pin.sym} 320 -270 0 0 {name=l135 lab=c2}
C {lab_pin.sym} 320 -300 0 0 {name=l136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=Q4A2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 170 0 0 {name=l137 lab=oip_i}
C {lab_pin.sym} 280 200 0 0 {name=l138 lab=vb_rf}
C {lab_pin.sym} 320 230 0 0 {name=l139 lab=c2}
C {lab_pin.sym} 320 200 0 0 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 300 0 0 {name=Q4A3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 270 0 0 {name=l141 lab=oip_i}
C {lab_pin.sym} 280 300 0 0 {name=l142 lab=vb_rf}
C {lab_pin.sym} 320 330 0 0 {name=l143 lab=c2}
C {lab_pin.sym} 320 300 0 0 {name=l144 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 400 0 0 {name=Q4A4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 370 0 0 {name=l145 lab=oip_i}
C {lab_pin.sym} 280 400 0 0 {name=l146 lab=vb_rf}
C {lab_pin.sym} 320 430 0 0 {name=l147 lab=c2}
C {lab_pin.sym} 320 400 0 0 {name=l148 lab=vss}
T {buffer keeps Q2 under 1.2 V; each half four Nx=1 devices, as Q3A} 340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 450 -300 0 0 {name=Q4B1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 470 -330 0 0 {name=l149 lab=oip_q}
C {lab_pin.sym} 430 -300 0 0 {name=l150 lab=vb_rf}
C {lab_pin.sym} 470 -270 0 0 {name=l151 lab=c2}
C {lab_pin.sym} 470 -300 0 0 {name=l152 lab=vss}
C {sg13g2_pr/npn13G2.sym} 450 200 0 0 {name=Q4B2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 470 170 0 0 {name=l153 lab=oip_q}
C {lab_pin.sym} 430 200 0 0 {name=l154 lab=vb_rf}
C {lab_pin.sym} 470 230 0 0 {name=l155 lab=c2}
C {lab_pin.sym} 470 200 0 0 {name=l156 lab=vss}
C {sg13g2_pr/npn13G2.sym} 450 300 0 0 {name=Q4B3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 470 270 0 0 {name=l157 lab=oip_q}
C {lab_pin.sym} 430 300 0 0 {name=l158 lab=vb_rf}
C {lab_pin.sym} 470 330 0 0 {name=l159 lab=c2}
C {lab_pin.sym} 470 300 0 0 {name=l160 lab=vss}
C {sg13g2_pr/npn13G2.sym} 450 400 0 0 {name=Q4B4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 470 370 0 0 {name=l161 lab=oip_q}
C {lab_pin.sym} 430 400 0 0 {name=l162 lab=vb_rf}
C {lab_pin.sym} 470 430 0 0 {name=l163 lab=c2}
C {lab_pin.sym} 470 400 0 0 {name=l164 lab=vss}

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
