v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quadgen.sch  Dual-band CR-LR quadrature network with varactor trim} -300 -800 0 0 0.5 0.5 {}
T {Centred on the Q = 10 inductor model with every arm load in place. The floating-midpoint varactors are lossy, so the terminations sit above 43 ohm and differ between the arms.} -300 -750 0 0 0.25 0.25 {}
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
C {sg13g2_pr/cap_cmim.sym} -200 -300 0 0 {name=C1 model=cap_cmim w=25.48e-6 l=25.48e-6 spiceprefix=X m=1}
C {lab_pin.sym} -200 -330 0 0 {name=l1 lab=lo_in}
C {lab_pin.sym} -200 -270 0 0 {name=l2 lab=arm_i}
T {C1 less bank A at code 8, centred in both bands} -180 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 0 {name=C2 model=cap_cmim w=13.66e-6 l=13.66e-6 spiceprefix=X m=1}
C {lab_pin.sym} 100 -330 0 0 {name=l3 lab=mid_q}
C {lab_pin.sym} 100 -270 0 0 {name=l4 lab=arm_q}
T {C2 less bank B at code 7, centred with C1} 120 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RTI w=20e-6 l=3.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l5 lab=arm_i}
C {lab_pin.sym} 400 -270 0 0 {name=l6 lab=vss}
T {51 ohm, 20u wide for 10 mA peak at +3 dBm} 420 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=RTQ w=20e-6 l=6.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 0 {name=l7 lab=arm_q}
C {lab_pin.sym} 700 -270 0 0 {name=l8 lab=vss}
T {85 ohm; with RTI it centres both bands and keeps the arms within 0.5 dB} 720 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -300 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l9 lab=arm_i}
C {lab_pin.sym} 1000 -270 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -300 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l11 lab=arm_q}
C {lab_pin.sym} 1100 -270 0 0 {name=l12 lab=vss}
T {20 fF, arm routes to the baluns} 1000 -250 0 0 0.2 0.2 {}


T {Bank A across C1, bit k one pair of 2^k fingers with a 2^k wide bias resistor; ca high puts vdd on source and drain (high capacitance). Each finger is a whole unit, 11u wide: the kit derives junction area from w and ng, and at 4 fingers a unit the off state lost most of its capacitance and 5.2 GHz moved by 30 degrees.} -300 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 0 0 0 {name=MA0P model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=1 m=1}
C {lab_pin.sym} -180 -30 0 0 {name=la1 lab=sa0}
C {lab_pin.sym} -220 0 0 0 {name=la2 lab=lo_in}
C {lab_pin.sym} -180 30 0 0 {name=la3 lab=sa0}
C {lab_pin.sym} -180 0 0 0 {name=la4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 150 0 0 {name=MA0N model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=1 m=1}
C {lab_pin.sym} -180 120 0 0 {name=la5 lab=sa0}
C {lab_pin.sym} -220 150 0 0 {name=la6 lab=arm_i}
C {lab_pin.sym} -180 180 0 0 {name=la7 lab=sa0}
C {lab_pin.sym} -180 150 0 0 {name=la8 lab=vdd}
C {sg13g2_pr/rppd.sym} -100 75 0 0 {name=RA0 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 45 0 0 {name=la9 lab=ca0}
C {lab_pin.sym} -100 105 0 0 {name=la10 lab=sa0}
T {bit 0; 1 finger of 11u x 2u, about 40 fF a unit; 21 kohm per unit width} -220 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MA1P model=sg13_hv_pmos spiceprefix=X w=22u l=2u ng=2 m=1}
C {lab_pin.sym} 120 -30 0 0 {name=la11 lab=sa1}
C {lab_pin.sym} 80 0 0 0 {name=la12 lab=lo_in}
C {lab_pin.sym} 120 30 0 0 {name=la13 lab=sa1}
C {lab_pin.sym} 120 0 0 0 {name=la14 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 150 0 0 {name=MA1N model=sg13_hv_pmos spiceprefix=X w=22u l=2u ng=2 m=1}
C {lab_pin.sym} 120 120 0 0 {name=la15 lab=sa1}
C {lab_pin.sym} 80 150 0 0 {name=la16 lab=arm_i}
C {lab_pin.sym} 120 180 0 0 {name=la17 lab=sa1}
C {lab_pin.sym} 120 150 0 0 {name=la18 lab=vdd}
C {sg13g2_pr/rppd.sym} 200 75 0 0 {name=RA1 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 45 0 0 {name=la19 lab=ca1}
C {lab_pin.sym} 200 105 0 0 {name=la20 lab=sa1}
T {bit 1; 2 fingers of 11u x 2u, about 40 fF a unit; 21 kohm per unit width} 80 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MA2P model=sg13_hv_pmos spiceprefix=X w=44u l=2u ng=4 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=la21 lab=sa2}
C {lab_pin.sym} 380 0 0 0 {name=la22 lab=lo_in}
C {lab_pin.sym} 420 30 0 0 {name=la23 lab=sa2}
C {lab_pin.sym} 420 0 0 0 {name=la24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 150 0 0 {name=MA2N model=sg13_hv_pmos spiceprefix=X w=44u l=2u ng=4 m=1}
C {lab_pin.sym} 420 120 0 0 {name=la25 lab=sa2}
C {lab_pin.sym} 380 150 0 0 {name=la26 lab=arm_i}
C {lab_pin.sym} 420 180 0 0 {name=la27 lab=sa2}
C {lab_pin.sym} 420 150 0 0 {name=la28 lab=vdd}
C {sg13g2_pr/rppd.sym} 500 75 0 0 {name=RA2 w=2e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 45 0 0 {name=la29 lab=ca2}
C {lab_pin.sym} 500 105 0 0 {name=la30 lab=sa2}
T {bit 2; 4 fingers of 11u x 2u, about 40 fF a unit; 21 kohm per unit width} 380 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MA3P model=sg13_hv_pmos spiceprefix=X w=88u l=2u ng=8 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=la31 lab=sa3}
C {lab_pin.sym} 680 0 0 0 {name=la32 lab=lo_in}
C {lab_pin.sym} 720 30 0 0 {name=la33 lab=sa3}
C {lab_pin.sym} 720 0 0 0 {name=la34 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 150 0 0 {name=MA3N model=sg13_hv_pmos spiceprefix=X w=88u l=2u ng=8 m=1}
C {lab_pin.sym} 720 120 0 0 {name=la35 lab=sa3}
C {lab_pin.sym} 680 150 0 0 {name=la36 lab=arm_i}
C {lab_pin.sym} 720 180 0 0 {name=la37 lab=sa3}
C {lab_pin.sym} 720 150 0 0 {name=la38 lab=vdd}
C {sg13g2_pr/rppd.sym} 800 75 0 0 {name=RA3 w=4e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 45 0 0 {name=la39 lab=ca3}
C {lab_pin.sym} 800 105 0 0 {name=la40 lab=sa3}
T {bit 3; 8 fingers of 11u x 2u, about 40 fF a unit; 21 kohm per unit width} 680 200 0 0 0.15 0.15 {}

T {Bank B across C2, the same unit scaled to C2, 7u a finger} -300 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 500 0 0 {name=MB0P model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=1 m=1}
C {lab_pin.sym} -180 470 0 0 {name=lb1 lab=sb0}
C {lab_pin.sym} -220 500 0 0 {name=lb2 lab=mid_q}
C {lab_pin.sym} -180 530 0 0 {name=lb3 lab=sb0}
C {lab_pin.sym} -180 500 0 0 {name=lb4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 650 0 0 {name=MB0N model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=1 m=1}
C {lab_pin.sym} -180 620 0 0 {name=lb5 lab=sb0}
C {lab_pin.sym} -220 650 0 0 {name=lb6 lab=arm_q}
C {lab_pin.sym} -180 680 0 0 {name=lb7 lab=sb0}
C {lab_pin.sym} -180 650 0 0 {name=lb8 lab=vdd}
C {sg13g2_pr/rppd.sym} -100 575 0 0 {name=RB0 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 545 0 0 {name=lb9 lab=cb0}
C {lab_pin.sym} -100 605 0 0 {name=lb10 lab=sb0}
T {bit 0; 1 finger of 7u x 2u, about 25 fF a unit; 21 kohm per unit width} -220 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 500 0 0 {name=MB1P model=sg13_hv_pmos spiceprefix=X w=14u l=2u ng=2 m=1}
C {lab_pin.sym} 120 470 0 0 {name=lb11 lab=sb1}
C {lab_pin.sym} 80 500 0 0 {name=lb12 lab=mid_q}
C {lab_pin.sym} 120 530 0 0 {name=lb13 lab=sb1}
C {lab_pin.sym} 120 500 0 0 {name=lb14 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 650 0 0 {name=MB1N model=sg13_hv_pmos spiceprefix=X w=14u l=2u ng=2 m=1}
C {lab_pin.sym} 120 620 0 0 {name=lb15 lab=sb1}
C {lab_pin.sym} 80 650 0 0 {name=lb16 lab=arm_q}
C {lab_pin.sym} 120 680 0 0 {name=lb17 lab=sb1}
C {lab_pin.sym} 120 650 0 0 {name=lb18 lab=vdd}
C {sg13g2_pr/rppd.sym} 200 575 0 0 {name=RB1 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 545 0 0 {name=lb19 lab=cb1}
C {lab_pin.sym} 200 605 0 0 {name=lb20 lab=sb1}
T {bit 1; 2 fingers of 7u x 2u, about 25 fF a unit; 21 kohm per unit width} 80 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=MB2P model=sg13_hv_pmos spiceprefix=X w=28u l=2u ng=4 m=1}
C {lab_pin.sym} 420 470 0 0 {name=lb21 lab=sb2}
C {lab_pin.sym} 380 500 0 0 {name=lb22 lab=mid_q}
C {lab_pin.sym} 420 530 0 0 {name=lb23 lab=sb2}
C {lab_pin.sym} 420 500 0 0 {name=lb24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 650 0 0 {name=MB2N model=sg13_hv_pmos spiceprefix=X w=28u l=2u ng=4 m=1}
C {lab_pin.sym} 420 620 0 0 {name=lb25 lab=sb2}
C {lab_pin.sym} 380 650 0 0 {name=lb26 lab=arm_q}
C {lab_pin.sym} 420 680 0 0 {name=lb27 lab=sb2}
C {lab_pin.sym} 420 650 0 0 {name=lb28 lab=vdd}
C {sg13g2_pr/rppd.sym} 500 575 0 0 {name=RB2 w=2e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 545 0 0 {name=lb29 lab=cb2}
C {lab_pin.sym} 500 605 0 0 {name=lb30 lab=sb2}
T {bit 2; 4 fingers of 7u x 2u, about 25 fF a unit; 21 kohm per unit width} 380 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 500 0 0 {name=MB3P model=sg13_hv_pmos spiceprefix=X w=56u l=2u ng=8 m=1}
C {lab_pin.sym} 720 470 0 0 {name=lb31 lab=sb3}
C {lab_pin.sym} 680 500 0 0 {name=lb32 lab=mid_q}
C {lab_pin.sym} 720 530 0 0 {name=lb33 lab=sb3}
C {lab_pin.sym} 720 500 0 0 {name=lb34 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 650 0 0 {name=MB3N model=sg13_hv_pmos spiceprefix=X w=56u l=2u ng=8 m=1}
C {lab_pin.sym} 720 620 0 0 {name=lb35 lab=sb3}
C {lab_pin.sym} 680 650 0 0 {name=lb36 lab=arm_q}
C {lab_pin.sym} 720 680 0 0 {name=lb37 lab=sb3}
C {lab_pin.sym} 720 650 0 0 {name=lb38 lab=vdd}
C {sg13g2_pr/rppd.sym} 800 575 0 0 {name=RB3 w=4e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 545 0 0 {name=lb39 lab=cb3}
C {lab_pin.sym} 800 605 0 0 {name=lb40 lab=sb3}
T {bit 3; 8 fingers of 7u x 2u, about 25 fF a unit; 21 kohm per unit width} 680 700 0 0 0.15 0.15 {}
