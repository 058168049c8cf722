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

C {sg13g2_pr/npn13G2.sym} -1200 0 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1180 -30 0 0 {name=l201 lab=rf_int}
C {lab_pin.sym} -1220 0 0 0 {name=l202 lab=rf_int}
C {lab_pin.sym} -1180 30 0 0 {name=l203 lab=e1}
C {lab_pin.sym} -1180 0 0 0 {name=l204 lab=vss}
C {sg13g2_pr/npn13G2.sym} -1050 0 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1030 -30 0 0 {name=l205 lab=rf_int}
C {lab_pin.sym} -1070 0 0 0 {name=l206 lab=rf_int}
C {lab_pin.sym} -1030 30 0 0 {name=l207 lab=e1}
C {lab_pin.sym} -1030 0 0 0 {name=l208 lab=vss}
C {sg13g2_pr/npn13G2.sym} -900 0 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -880 -30 0 0 {name=l209 lab=rf_int}
C {lab_pin.sym} -920 0 0 0 {name=l210 lab=rf_int}
C {lab_pin.sym} -880 30 0 0 {name=l211 lab=e1}
C {lab_pin.sym} -880 0 0 0 {name=l212 lab=vss}
C {sg13g2_pr/npn13G2.sym} -750 0 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -730 -30 0 0 {name=l213 lab=rf_int}
C {lab_pin.sym} -770 0 0 0 {name=l214 lab=rf_int}
C {lab_pin.sym} -730 30 0 0 {name=l215 lab=e1}
C {lab_pin.sym} -730 0 0 0 {name=l216 lab=vss}
C {sg13g2_pr/npn13G2.sym} -600 0 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -580 -30 0 0 {name=l217 lab=rf_int}
C {lab_pin.sym} -620 0 0 0 {name=l218 lab=rf_int}
C {lab_pin.sym} -580 30 0 0 {name=l219 lab=e1}
C {lab_pin.sym} -580 0 0 0 {name=l220 lab=vss}
C {sg13g2_pr/npn13G2.sym} -450 0 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -430 -30 0 0 {name=l221 lab=rf_int}
C {lab_pin.sym} -470 0 0 0 {name=l222 lab=rf_int}
C {lab_pin.sym} -430 30 0 0 {name=l223 lab=e1}
C {lab_pin.sym} -430 0 0 0 {name=l224 lab=vss}
C {sg13g2_pr/npn13G2.sym} -300 0 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -30 0 0 {name=l225 lab=rf_int}
C {lab_pin.sym} -320 0 0 0 {name=l226 lab=rf_int}
C {lab_pin.sym} -280 30 0 0 {name=l227 lab=e1}
C {lab_pin.sym} -280 0 0 0 {name=l228 lab=vss}
C {sg13g2_pr/npn13G2.sym} -150 0 0 0 {name=Q1_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -130 -30 0 0 {name=l229 lab=rf_int}
C {lab_pin.sym} -170 0 0 0 {name=l230 lab=rf_int}
C {lab_pin.sym} -130 30 0 0 {name=l231 lab=e1}
C {lab_pin.sym} -130 0 0 0 {name=l232 lab=vss}
T {Q1 as eight Nx=1 units (Q1_1 to Q1_8), 0.1 mA each as in the bias replica. The kit's drawn npn13G2 is one Nx=1 device, and eight units with their own area draws hold the Q2/Q1 mirror ratio to a 5% sigma, where one Nx=8 device a side gives 14%.} -1200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R1 w=4e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l7 lab=e1}
C {lab_pin.sym} 0 130 0 0 {name=l8 lab=vss}
T {62.5 ohm, 50 mV at 0.8 mA, replica has 8x} 20 90 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} -1200 700 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1180 670 0 0 {name=l241 lab=c2}
C {lab_pin.sym} -1220 700 0 0 {name=l242 lab=rf_int}
C {lab_pin.sym} -1180 730 0 0 {name=l243 lab=e2}
C {lab_pin.sym} -1180 700 0 0 {name=l244 lab=vss}
C {sg13g2_pr/npn13G2.sym} -1050 700 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1030 670 0 0 {name=l245 lab=c2}
C {lab_pin.sym} -1070 700 0 0 {name=l246 lab=rf_int}
C {lab_pin.sym} -1030 730 0 0 {name=l247 lab=e2}
C {lab_pin.sym} -1030 700 0 0 {name=l248 lab=vss}
C {sg13g2_pr/npn13G2.sym} -900 700 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -880 670 0 0 {name=l249 lab=c2}
C {lab_pin.sym} -920 700 0 0 {name=l250 lab=rf_int}
C {lab_pin.sym} -880 730 0 0 {name=l251 lab=e2}
C {lab_pin.sym} -880 700 0 0 {name=l252 lab=vss}
C {sg13g2_pr/npn13G2.sym} -750 700 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -730 670 0 0 {name=l253 lab=c2}
C {lab_pin.sym} -770 700 0 0 {name=l254 lab=rf_int}
C {lab_pin.sym} -730 730 0 0 {name=l255 lab=e2}
C {lab_pin.sym} -730 700 0 0 {name=l256 lab=vss}
C {sg13g2_pr/npn13G2.sym} -600 700 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -580 670 0 0 {name=l257 lab=c2}
C {lab_pin.sym} -620 700 0 0 {name=l258 lab=rf_int}
C {lab_pin.sym} -580 730 0 0 {name=l259 lab=e2}
C {lab_pin.sym} -580 700 0 0 {name=l260 lab=vss}
C {sg13g2_pr/npn13G2.sym} -450 700 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -430 670 0 0 {name=l261 lab=c2}
C {lab_pin.sym} -470 700 0 0 {name=l262 lab=rf_int}
C {lab_pin.sym} -430 730 0 0 {name=l263 lab=e2}
C {lab_pin.sym} -430 700 0 0 {name=l264 lab=vss}
C {sg13g2_pr/npn13G2.sym} -300 700 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 670 0 0 {name=l265 lab=c2}
C {lab_pin.sym} -320 700 0 0 {name=l266 lab=rf_int}
C {lab_pin.sym} -280 730 0 0 {name=l267 lab=e2}
C {lab_pin.sym} -280 700 0 0 {name=l268 lab=vss}
C {sg13g2_pr/npn13G2.sym} -150 700 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -130 670 0 0 {name=l269 lab=c2}
C {lab_pin.sym} -170 700 0 0 {name=l270 lab=rf_int}
C {lab_pin.sym} -130 730 0 0 {name=l271 lab=e2}
C {lab_pin.sym} -130 700 0 0 {name=l272 lab=vss}
T {Q2 as eight Nx=1 units (Q2_1 to Q2_8), unit for unit the mirror of Q1, equal degeneration} -1200 640 0 0 0.2 0.2 {}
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
