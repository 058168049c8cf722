v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test_bus.sch  Analog test-bus select and transmission gates} -200 -700 0 0 0.5 0.5 {}
T {Each node reaches its gate through 100 kohm, so a discharged tester cable cannot pull a bias rail down} -200 -660 0 0 0.3 0.3 {}
T {Code 0 decodes to no gate, so the pin is open after reset} -200 -630 0 0 0.3 0.3 {}
C {iopin.sym} -300 -560 0 0 {name=p1 lab=s0}
C {iopin.sym} -300 -540 0 0 {name=p2 lab=s1}
C {iopin.sym} -300 -520 0 0 {name=p3 lab=s2}
C {iopin.sym} -300 -500 0 0 {name=p4 lab=s0b}
C {iopin.sym} -300 -480 0 0 {name=p5 lab=s1b}
C {iopin.sym} -300 -460 0 0 {name=p6 lab=s2b}
C {iopin.sym} -300 -440 0 0 {name=p7 lab=n1}
C {iopin.sym} -300 -420 0 0 {name=p8 lab=n2}
C {iopin.sym} -300 -400 0 0 {name=p9 lab=n3}
C {iopin.sym} -300 -380 0 0 {name=p10 lab=n4}
C {iopin.sym} -300 -360 0 0 {name=p11 lab=n5}
C {iopin.sym} -300 -340 0 0 {name=p12 lab=n6}
C {iopin.sym} -300 -320 0 0 {name=p13 lab=n7}
C {iopin.sym} -300 -300 0 0 {name=p14 lab=tbus}
C {iopin.sym} -300 -280 0 0 {name=p15 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p16 lab=vss}

T {select 1} -100 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 340 0 0 {name=MPA10 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} -20 340 0 0 {name=l101 lab=s0}
C {lab_pin.sym} 20 370 0 0 {name=l102 lab=nand1}
C {lab_pin.sym} 20 340 0 0 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 340 0 0 {name=MPA11 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 220 310 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 180 340 0 0 {name=l105 lab=s1b}
C {lab_pin.sym} 220 370 0 0 {name=l106 lab=nand1}
C {lab_pin.sym} 220 340 0 0 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 340 0 0 {name=MPA12 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 310 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 380 340 0 0 {name=l109 lab=s2b}
C {lab_pin.sym} 420 370 0 0 {name=l110 lab=nand1}
C {lab_pin.sym} 420 340 0 0 {name=l111 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 460 0 0 {name=MNA10 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l112 lab=nand1}
C {lab_pin.sym} 580 460 0 0 {name=l113 lab=s0}
C {lab_pin.sym} 620 490 0 0 {name=l114 lab=st1_0}
C {lab_pin.sym} 620 460 0 0 {name=l115 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 460 0 0 {name=MNA11 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l116 lab=st1_0}
C {lab_pin.sym} 780 460 0 0 {name=l117 lab=s1b}
C {lab_pin.sym} 820 490 0 0 {name=l118 lab=st1_1}
C {lab_pin.sym} 820 460 0 0 {name=l119 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 460 0 0 {name=MNA12 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l120 lab=st1_1}
C {lab_pin.sym} 980 460 0 0 {name=l121 lab=s2b}
C {lab_pin.sym} 1020 490 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1020 460 0 0 {name=l123 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 340 0 0 {name=MPE1 model=sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 310 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 1280 340 0 0 {name=l125 lab=nand1}
C {lab_pin.sym} 1320 370 0 0 {name=l126 lab=en1}
C {lab_pin.sym} 1320 340 0 0 {name=l127 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 460 0 0 {name=MNE1 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l128 lab=en1}
C {lab_pin.sym} 1280 460 0 0 {name=l129 lab=nand1}
C {lab_pin.sym} 1320 490 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1320 460 0 0 {name=l131 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RS1 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l132 lab=n1}
C {lab_pin.sym} 1600 430 0 0 {name=l133 lab=m1}
T {100 kohm, 12 uA at most from a rail into a 0 V cable} 1620 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MNT1 model=sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l134 lab=m1}
C {lab_pin.sym} 1780 400 0 0 {name=l135 lab=en1}
C {lab_pin.sym} 1820 430 0 0 {name=l136 lab=tbus}
C {lab_pin.sym} 1820 400 0 0 {name=l137 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=MPT1 model=sg13_hv_pmos w=4.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l138 lab=tbus}
C {lab_pin.sym} 1980 400 0 0 {name=l139 lab=nand1}
C {lab_pin.sym} 2020 430 0 0 {name=l140 lab=m1}
C {lab_pin.sym} 2020 400 0 0 {name=l141 lab=vdd}
T {both halves pass the 0.5 to 2.9 V rails} 2040 380 0 0 0.2 0.2 {}

T {select 2} -100 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 740 0 0 {name=MPA20 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} -20 740 0 0 {name=l143 lab=s0b}
C {lab_pin.sym} 20 770 0 0 {name=l144 lab=nand2}
C {lab_pin.sym} 20 740 0 0 {name=l145 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 740 0 0 {name=MPA21 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 220 710 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 180 740 0 0 {name=l147 lab=s1}
C {lab_pin.sym} 220 770 0 0 {name=l148 lab=nand2}
C {lab_pin.sym} 220 740 0 0 {name=l149 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 740 0 0 {name=MPA22 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 710 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 380 740 0 0 {name=l151 lab=s2b}
C {lab_pin.sym} 420 770 0 0 {name=l152 lab=nand2}
C {lab_pin.sym} 420 740 0 0 {name=l153 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 860 0 0 {name=MNA20 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l154 lab=nand2}
C {lab_pin.sym} 580 860 0 0 {name=l155 lab=s0b}
C {lab_pin.sym} 620 890 0 0 {name=l156 lab=st2_0}
C {lab_pin.sym} 620 860 0 0 {name=l157 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 860 0 0 {name=MNA21 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l158 lab=st2_0}
C {lab_pin.sym} 780 860 0 0 {name=l159 lab=s1}
C {lab_pin.sym} 820 890 0 0 {name=l160 lab=st2_1}
C {lab_pin.sym} 820 860 0 0 {name=l161 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 860 0 0 {name=MNA22 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l162 lab=st2_1}
C {lab_pin.sym} 980 860 0 0 {name=l163 lab=s2b}
C {lab_pin.sym} 1020 890 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 1020 860 0 0 {name=l165 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 740 0 0 {name=MPE2 model=sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 710 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 1280 740 0 0 {name=l167 lab=nand2}
C {lab_pin.sym} 1320 770 0 0 {name=l168 lab=en2}
C {lab_pin.sym} 1320 740 0 0 {name=l169 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 860 0 0 {name=MNE2 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 830 0 0 {name=l170 lab=en2}
C {lab_pin.sym} 1280 860 0 0 {name=l171 lab=nand2}
C {lab_pin.sym} 1320 890 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 1320 860 0 0 {name=l173 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RS2 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l174 lab=n2}
C {lab_pin.sym} 1600 830 0 0 {name=l175 lab=m2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=MNT2 model=sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l176 lab=m2}
C {lab_pin.sym} 1780 800 0 0 {name=l177 lab=en2}
C {lab_pin.sym} 1820 830 0 0 {name=l178 lab=tbus}
C {lab_pin.sym} 1820 800 0 0 {name=l179 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=MPT2 model=sg13_hv_pmos w=4.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l180 lab=tbus}
C {lab_pin.sym} 1980 800 0 0 {name=l181 lab=nand2}
C {lab_pin.sym} 2020 830 0 0 {name=l182 lab=m2}
C {lab_pin.sym} 2020 800 0 0 {name=l183 lab=vdd}

T {select 3} -100 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1140 0 0 {name=MPA30 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1110 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} -20 1140 0 0 {name=l185 lab=s0}
C {lab_pin.sym} 20 1170 0 0 {name=l186 lab=nand3}
C {lab_pin.sym} 20 1140 0 0 {name=l187 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1140 0 0 {name=MPA31 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 220 1110 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 180 1140 0 0 {name=l189 lab=s1}
C {lab_pin.sym} 220 1170 0 0 {name=l190 lab=nand3}
C {lab_pin.sym} 220 1140 0 0 {name=l191 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1140 0 0 {name=MPA32 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1110 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 380 1140 0 0 {name=l193 lab=s2b}
C {lab_pin.sym} 420 1170 0 0 {name=l194 lab=nand3}
C {lab_pin.sym} 420 1140 0 0 {name=l195 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1260 0 0 {name=MNA30 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l196 lab=nand3}
C {lab_pin.sym} 580 1260 0 0 {name=l197 lab=s0}
C {lab_pin.sym} 620 1290 0 0 {name=l198 lab=st3_0}
C {lab_pin.sym} 620 1260 0 0 {name=l199 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1260 0 0 {name=MNA31 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l200 lab=st3_0}
C {lab_pin.sym} 780 1260 0 0 {name=l201 lab=s1}
C {lab_pin.sym} 820 1290 0 0 {name=l202 lab=st3_1}
C {lab_pin.sym} 820 1260 0 0 {name=l203 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1260 0 0 {name=MNA32 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l204 lab=st3_1}
C {lab_pin.sym} 980 1260 0 0 {name=l205 lab=s2b}
C {lab_pin.sym} 1020 1290 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 1020 1260 0 0 {name=l207 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1140 0 0 {name=MPE3 model=sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1110 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 1280 1140 0 0 {name=l209 lab=nand3}
C {lab_pin.sym} 1320 1170 0 0 {name=l210 lab=en3}
C {lab_pin.sym} 1320 1140 0 0 {name=l211 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1260 0 0 {name=MNE3 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 0 {name=l212 lab=en3}
C {lab_pin.sym} 1280 1260 0 0 {name=l213 lab=nand3}
C {lab_pin.sym} 1320 1290 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1320 1260 0 0 {name=l215 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RS3 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l216 lab=n3}
C {lab_pin.sym} 1600 1230 0 0 {name=l217 lab=m3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=MNT3 model=sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l218 lab=m3}
C {lab_pin.sym} 1780 1200 0 0 {name=l219 lab=en3}
C {lab_pin.sym} 1820 1230 0 0 {name=l220 lab=tbus}
C {lab_pin.sym} 1820 1200 0 0 {name=l221 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MPT3 model=sg13_hv_pmos w=4.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l222 lab=tbus}
C {lab_pin.sym} 1980 1200 0 0 {name=l223 lab=nand3}
C {lab_pin.sym} 2020 1230 0 0 {name=l224 lab=m3}
C {lab_pin.sym} 2020 1200 0 0 {name=l225 lab=vdd}

T {select 4} -100 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1540 0 0 {name=MPA40 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} -20 1540 0 0 {name=l227 lab=s0b}
C {lab_pin.sym} 20 1570 0 0 {name=l228 lab=nand4}
C {lab_pin.sym} 20 1540 0 0 {name=l229 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1540 0 0 {name=MPA41 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 220 1510 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 180 1540 0 0 {name=l231 lab=s1b}
C {lab_pin.sym} 220 1570 0 0 {name=l232 lab=nand4}
C {lab_pin.sym} 220 1540 0 0 {name=l233 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1540 0 0 {name=MPA42 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1510 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 380 1540 0 0 {name=l235 lab=s2}
C {lab_pin.sym} 420 1570 0 0 {name=l236 lab=nand4}
C {lab_pin.sym} 420 1540 0 0 {name=l237 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1660 0 0 {name=MNA40 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1630 0 0 {name=l238 lab=nand4}
C {lab_pin.sym} 580 1660 0 0 {name=l239 lab=s0b}
C {lab_pin.sym} 620 1690 0 0 {name=l240 lab=st4_0}
C {lab_pin.sym} 620 1660 0 0 {name=l241 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1660 0 0 {name=MNA41 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 1630 0 0 {name=l242 lab=st4_0}
C {lab_pin.sym} 780 1660 0 0 {name=l243 lab=s1b}
C {lab_pin.sym} 820 1690 0 0 {name=l244 lab=st4_1}
C {lab_pin.sym} 820 1660 0 0 {name=l245 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1660 0 0 {name=MNA42 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 0 {name=l246 lab=st4_1}
C {lab_pin.sym} 980 1660 0 0 {name=l247 lab=s2}
C {lab_pin.sym} 1020 1690 0 0 {name=l248 lab=vss}
C {lab_pin.sym} 1020 1660 0 0 {name=l249 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1540 0 0 {name=MPE4 model=sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1510 0 0 {name=l250 lab=vdd}
C {lab_pin.sym} 1280 1540 0 0 {name=l251 lab=nand4}
C {lab_pin.sym} 1320 1570 0 0 {name=l252 lab=en4}
C {lab_pin.sym} 1320 1540 0 0 {name=l253 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1660 0 0 {name=MNE4 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1630 0 0 {name=l254 lab=en4}
C {lab_pin.sym} 1280 1660 0 0 {name=l255 lab=nand4}
C {lab_pin.sym} 1320 1690 0 0 {name=l256 lab=vss}
C {lab_pin.sym} 1320 1660 0 0 {name=l257 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 1600 0 0 {name=RS4 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1570 0 0 {name=l258 lab=n4}
C {lab_pin.sym} 1600 1630 0 0 {name=l259 lab=m4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1600 0 0 {name=MNT4 model=sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l260 lab=m4}
C {lab_pin.sym} 1780 1600 0 0 {name=l261 lab=en4}
C {lab_pin.sym} 1820 1630 0 0 {name=l262 lab=tbus}
C {lab_pin.sym} 1820 1600 0 0 {name=l263 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1600 0 0 {name=MPT4 model=sg13_hv_pmos w=4.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l264 lab=tbus}
C {lab_pin.sym} 1980 1600 0 0 {name=l265 lab=nand4}
C {lab_pin.sym} 2020 1630 0 0 {name=l266 lab=m4}
C {lab_pin.sym} 2020 1600 0 0 {name=l267 lab=vdd}

T {select 5} -100 1880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1940 0 0 {name=MPA50 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1910 0 0 {name=l268 lab=vdd}
C {lab_pin.sym} -20 1940 0 0 {name=l269 lab=s0}
C {lab_pin.sym} 20 1970 0 0 {name=l270 lab=nand5}
C {lab_pin.sym} 20 1940 0 0 {name=l271 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1940 0 0 {name=MPA51 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 220 1910 0 0 {name=l272 lab=vdd}
C {lab_pin.sym} 180 1940 0 0 {name=l273 lab=s1b}
C {lab_pin.sym} 220 1970 0 0 {name=l274 lab=nand5}
C {lab_pin.sym} 220 1940 0 0 {name=l275 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1940 0 0 {name=MPA52 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1910 0 0 {name=l276 lab=vdd}
C {lab_pin.sym} 380 1940 0 0 {name=l277 lab=s2}
C {lab_pin.sym} 420 1970 0 0 {name=l278 lab=nand5}
C {lab_pin.sym} 420 1940 0 0 {name=l279 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2060 0 0 {name=MNA50 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 2030 0 0 {name=l280 lab=nand5}
C {lab_pin.sym} 580 2060 0 0 {name=l281 lab=s0}
C {lab_pin.sym} 620 2090 0 0 {name=l282 lab=st5_0}
C {lab_pin.sym} 620 2060 0 0 {name=l283 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2060 0 0 {name=MNA51 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 2030 0 0 {name=l284 lab=st5_0}
C {lab_pin.sym} 780 2060 0 0 {name=l285 lab=s1b}
C {lab_pin.sym} 820 2090 0 0 {name=l286 lab=st5_1}
C {lab_pin.sym} 820 2060 0 0 {name=l287 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2060 0 0 {name=MNA52 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2030 0 0 {name=l288 lab=st5_1}
C {lab_pin.sym} 980 2060 0 0 {name=l289 lab=s2}
C {lab_pin.sym} 1020 2090 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 1020 2060 0 0 {name=l291 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1940 0 0 {name=MPE5 model=sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1910 0 0 {name=l292 lab=vdd}
C {lab_pin.sym} 1280 1940 0 0 {name=l293 lab=nand5}
C {lab_pin.sym} 1320 1970 0 0 {name=l294 lab=en5}
C {lab_pin.sym} 1320 1940 0 0 {name=l295 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2060 0 0 {name=MNE5 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 2030 0 0 {name=l296 lab=en5}
C {lab_pin.sym} 1280 2060 0 0 {name=l297 lab=nand5}
C {lab_pin.sym} 1320 2090 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 1320 2060 0 0 {name=l299 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 2000 0 0 {name=RS5 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1970 0 0 {name=l300 lab=n5}
C {lab_pin.sym} 1600 2030 0 0 {name=l301 lab=m5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2000 0 0 {name=MNT5 model=sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 0 {name=l302 lab=m5}
C {lab_pin.sym} 1780 2000 0 0 {name=l303 lab=en5}
C {lab_pin.sym} 1820 2030 0 0 {name=l304 lab=tbus}
C {lab_pin.sym} 1820 2000 0 0 {name=l305 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2000 0 0 {name=MPT5 model=sg13_hv_pmos w=4.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l306 lab=tbus}
C {lab_pin.sym} 1980 2000 0 0 {name=l307 lab=nand5}
C {lab_pin.sym} 2020 2030 0 0 {name=l308 lab=m5}
C {lab_pin.sym} 2020 2000 0 0 {name=l309 lab=vdd}

T {select 6} -100 2280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2340 0 0 {name=MPA60 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l310 lab=vdd}
C {lab_pin.sym} -20 2340 0 0 {name=l311 lab=s0b}
C {lab_pin.sym} 20 2370 0 0 {name=l312 lab=nand6}
C {lab_pin.sym} 20 2340 0 0 {name=l313 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2340 0 0 {name=MPA61 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 220 2310 0 0 {name=l314 lab=vdd}
C {lab_pin.sym} 180 2340 0 0 {name=l315 lab=s1}
C {lab_pin.sym} 220 2370 0 0 {name=l316 lab=nand6}
C {lab_pin.sym} 220 2340 0 0 {name=l317 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2340 0 0 {name=MPA62 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2310 0 0 {name=l318 lab=vdd}
C {lab_pin.sym} 380 2340 0 0 {name=l319 lab=s2}
C {lab_pin.sym} 420 2370 0 0 {name=l320 lab=nand6}
C {lab_pin.sym} 420 2340 0 0 {name=l321 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2460 0 0 {name=MNA60 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 2430 0 0 {name=l322 lab=nand6}
C {lab_pin.sym} 580 2460 0 0 {name=l323 lab=s0b}
C {lab_pin.sym} 620 2490 0 0 {name=l324 lab=st6_0}
C {lab_pin.sym} 620 2460 0 0 {name=l325 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2460 0 0 {name=MNA61 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 2430 0 0 {name=l326 lab=st6_0}
C {lab_pin.sym} 780 2460 0 0 {name=l327 lab=s1}
C {lab_pin.sym} 820 2490 0 0 {name=l328 lab=st6_1}
C {lab_pin.sym} 820 2460 0 0 {name=l329 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2460 0 0 {name=MNA62 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2430 0 0 {name=l330 lab=st6_1}
C {lab_pin.sym} 980 2460 0 0 {name=l331 lab=s2}
C {lab_pin.sym} 1020 2490 0 0 {name=l332 lab=vss}
C {lab_pin.sym} 1020 2460 0 0 {name=l333 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2340 0 0 {name=MPE6 model=sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 2310 0 0 {name=l334 lab=vdd}
C {lab_pin.sym} 1280 2340 0 0 {name=l335 lab=nand6}
C {lab_pin.sym} 1320 2370 0 0 {name=l336 lab=en6}
C {lab_pin.sym} 1320 2340 0 0 {name=l337 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2460 0 0 {name=MNE6 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 2430 0 0 {name=l338 lab=en6}
C {lab_pin.sym} 1280 2460 0 0 {name=l339 lab=nand6}
C {lab_pin.sym} 1320 2490 0 0 {name=l340 lab=vss}
C {lab_pin.sym} 1320 2460 0 0 {name=l341 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 2400 0 0 {name=RS6 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2370 0 0 {name=l342 lab=n6}
C {lab_pin.sym} 1600 2430 0 0 {name=l343 lab=m6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2400 0 0 {name=MNT6 model=sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 0 {name=l344 lab=m6}
C {lab_pin.sym} 1780 2400 0 0 {name=l345 lab=en6}
C {lab_pin.sym} 1820 2430 0 0 {name=l346 lab=tbus}
C {lab_pin.sym} 1820 2400 0 0 {name=l347 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2400 0 0 {name=MPT6 model=sg13_hv_pmos w=4.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l348 lab=tbus}
C {lab_pin.sym} 1980 2400 0 0 {name=l349 lab=nand6}
C {lab_pin.sym} 2020 2430 0 0 {name=l350 lab=m6}
C {lab_pin.sym} 2020 2400 0 0 {name=l351 lab=vdd}

T {select 7} -100 2680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2740 0 0 {name=MPA70 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2710 0 0 {name=l352 lab=vdd}
C {lab_pin.sym} -20 2740 0 0 {name=l353 lab=s0}
C {lab_pin.sym} 20 2770 0 0 {name=l354 lab=nand7}
C {lab_pin.sym} 20 2740 0 0 {name=l355 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2740 0 0 {name=MPA71 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 220 2710 0 0 {name=l356 lab=vdd}
C {lab_pin.sym} 180 2740 0 0 {name=l357 lab=s1}
C {lab_pin.sym} 220 2770 0 0 {name=l358 lab=nand7}
C {lab_pin.sym} 220 2740 0 0 {name=l359 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2740 0 0 {name=MPA72 model=sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2710 0 0 {name=l360 lab=vdd}
C {lab_pin.sym} 380 2740 0 0 {name=l361 lab=s2}
C {lab_pin.sym} 420 2770 0 0 {name=l362 lab=nand7}
C {lab_pin.sym} 420 2740 0 0 {name=l363 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2860 0 0 {name=MNA70 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 2830 0 0 {name=l364 lab=nand7}
C {lab_pin.sym} 580 2860 0 0 {name=l365 lab=s0}
C {lab_pin.sym} 620 2890 0 0 {name=l366 lab=st7_0}
C {lab_pin.sym} 620 2860 0 0 {name=l367 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2860 0 0 {name=MNA71 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 2830 0 0 {name=l368 lab=st7_0}
C {lab_pin.sym} 780 2860 0 0 {name=l369 lab=s1}
C {lab_pin.sym} 820 2890 0 0 {name=l370 lab=st7_1}
C {lab_pin.sym} 820 2860 0 0 {name=l371 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2860 0 0 {name=MNA72 model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2830 0 0 {name=l372 lab=st7_1}
C {lab_pin.sym} 980 2860 0 0 {name=l373 lab=s2}
C {lab_pin.sym} 1020 2890 0 0 {name=l374 lab=vss}
C {lab_pin.sym} 1020 2860 0 0 {name=l375 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2740 0 0 {name=MPE7 model=sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 2710 0 0 {name=l376 lab=vdd}
C {lab_pin.sym} 1280 2740 0 0 {name=l377 lab=nand7}
C {lab_pin.sym} 1320 2770 0 0 {name=l378 lab=en7}
C {lab_pin.sym} 1320 2740 0 0 {name=l379 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2860 0 0 {name=MNE7 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 2830 0 0 {name=l380 lab=en7}
C {lab_pin.sym} 1280 2860 0 0 {name=l381 lab=nand7}
C {lab_pin.sym} 1320 2890 0 0 {name=l382 lab=vss}
C {lab_pin.sym} 1320 2860 0 0 {name=l383 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 2800 0 0 {name=RS7 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2770 0 0 {name=l384 lab=n7}
C {lab_pin.sym} 1600 2830 0 0 {name=l385 lab=m7}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2800 0 0 {name=MNT7 model=sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 2770 0 0 {name=l386 lab=m7}
C {lab_pin.sym} 1780 2800 0 0 {name=l387 lab=en7}
C {lab_pin.sym} 1820 2830 0 0 {name=l388 lab=tbus}
C {lab_pin.sym} 1820 2800 0 0 {name=l389 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2800 0 0 {name=MPT7 model=sg13_hv_pmos w=4.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 0 {name=l390 lab=tbus}
C {lab_pin.sym} 1980 2800 0 0 {name=l391 lab=nand7}
C {lab_pin.sym} 2020 2830 0 0 {name=l392 lab=m7}
C {lab_pin.sym} 2020 2800 0 0 {name=l393 lab=vdd}

C {sg13g2_pr/cap_cpara.sym} 2300 400 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2300 370 0 0 {name=l999 lab=tbus}
C {lab_pin.sym} 2300 430 0 0 {name=l998 lab=vss}
T {bus route to the pad} 2320 380 0 0 0.2 0.2 {}
