v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quadgen.sch  Dual-band CR-LR quadrature network with varactor trim} -300 -800 0 0 0.5 0.5 {}
T {Centred on the extracted core with the Q = 10 inductor model and every arm load in place. The floating-midpoint varactors are lossy, so the terminations differ between the arms.} -300 -750 0 0 0.25 0.25 {}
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
C {sg13g2_pr/cap_cmim.sym} -200 -300 0 0 {name=C1 model=cap_cmim w=30.0e-6 l=30.0e-6 spiceprefix=X m=1}
C {lab_pin.sym} -200 -330 0 0 {name=l1 lab=lo_in}
C {lab_pin.sym} -200 -270 0 0 {name=l2 lab=arm_i}
T {C1 less bank A at code 8, centred in both bands on the drawn wiring} -180 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 0 {name=C2 model=cap_cmim w=11.58e-6 l=11.58e-6 spiceprefix=X m=1}
C {lab_pin.sym} 100 -330 0 0 {name=l3 lab=mid_q}
C {lab_pin.sym} 100 -270 0 0 {name=l4 lab=arm_q}
T {C2 less bank B at code 7, centred with C1} 120 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RTI w=20e-6 l=4.76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l5 lab=arm_i}
C {lab_pin.sym} 400 -270 0 0 {name=l6 lab=vss}
T {65 ohm, 20u wide for 10 mA peak at +3 dBm} 420 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=RTQ w=20e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 0 {name=l7 lab=arm_q}
C {lab_pin.sym} 700 -270 0 0 {name=l8 lab=vss}
T {128 ohm; with RTI it centres both bands and keeps the arms within 0.3 dB} 720 -310 0 0 0.2 0.2 {}


T {Bank A across C1, bit k one pair of 2^k fingers with a 2^k wide bias resistor; ca high puts vdd on source and drain (high capacitance). Each finger is a whole unit, 11u wide, because at 4 fingers a unit the off state lost most of its capacitance. Every midpoint carries the junction area and perimeter of the drawn core, split evenly over its pair (bit 3 has 91 pm2 where the kit estimates 73). pre_layout=0 drops the model's own gate fringe, because the wiring below carries the drawn one.} -300 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 0 0 0 {name=MA0P model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=1 m=1 as=4.847p ad=4.847p ps=34.44u pd=34.44u pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd pre_layout=@pre_layout"}
C {lab_pin.sym} -180 -30 0 0 {name=la1 lab=sa0}
C {lab_pin.sym} -220 0 0 0 {name=la2 lab=lo_in}
C {lab_pin.sym} -180 30 0 0 {name=la3 lab=sa0}
C {lab_pin.sym} -180 0 0 0 {name=la4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 150 0 0 {name=MA0N model=sg13_hv_pmos spiceprefix=X w=11u l=2u ng=1 m=1 as=4.847p ad=4.847p ps=34.44u pd=34.44u pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd pre_layout=@pre_layout"}
C {lab_pin.sym} -180 120 0 0 {name=la5 lab=sa0}
C {lab_pin.sym} -220 150 0 0 {name=la6 lab=arm_i}
C {lab_pin.sym} -180 180 0 0 {name=la7 lab=sa0}
C {lab_pin.sym} -180 150 0 0 {name=la8 lab=vdd}
C {sg13g2_pr/rppd.sym} -100 75 0 0 {name=RA0 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 45 0 0 {name=la9 lab=ca0}
C {lab_pin.sym} -100 105 0 0 {name=la10 lab=sa0}
T {bit 0; 1 finger of 11u x 2u, about 40 fF a unit; 21 kohm per unit width} -220 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MA1P model=sg13_hv_pmos spiceprefix=X w=22u l=2u ng=2 m=1 as=7.4p ad=7.4p ps=51.73u pd=51.73u pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd pre_layout=@pre_layout"}
C {lab_pin.sym} 120 -30 0 0 {name=la11 lab=sa1}
C {lab_pin.sym} 80 0 0 0 {name=la12 lab=lo_in}
C {lab_pin.sym} 120 30 0 0 {name=la13 lab=sa1}
C {lab_pin.sym} 120 0 0 0 {name=la14 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 150 0 0 {name=MA1N model=sg13_hv_pmos spiceprefix=X w=22u l=2u ng=2 m=1 as=7.4p ad=7.4p ps=51.73u pd=51.73u pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd pre_layout=@pre_layout"}
C {lab_pin.sym} 120 120 0 0 {name=la15 lab=sa1}
C {lab_pin.sym} 80 150 0 0 {name=la16 lab=arm_i}
C {lab_pin.sym} 120 180 0 0 {name=la17 lab=sa1}
C {lab_pin.sym} 120 150 0 0 {name=la18 lab=vdd}
C {sg13g2_pr/rppd.sym} 200 75 0 0 {name=RA1 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 45 0 0 {name=la19 lab=ca1}
C {lab_pin.sym} 200 105 0 0 {name=la20 lab=sa1}
T {bit 1; 2 fingers of 11u x 2u, about 40 fF a unit; 21 kohm per unit width} 80 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MA2P model=sg13_hv_pmos spiceprefix=X w=44u l=2u ng=4 m=1 as=12.51p ad=12.51p ps=86.33u pd=86.33u pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd pre_layout=@pre_layout"}
C {lab_pin.sym} 420 -30 0 0 {name=la21 lab=sa2}
C {lab_pin.sym} 380 0 0 0 {name=la22 lab=lo_in}
C {lab_pin.sym} 420 30 0 0 {name=la23 lab=sa2}
C {lab_pin.sym} 420 0 0 0 {name=la24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 150 0 0 {name=MA2N model=sg13_hv_pmos spiceprefix=X w=44u l=2u ng=4 m=1 as=12.51p ad=12.51p ps=86.33u pd=86.33u pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd pre_layout=@pre_layout"}
C {lab_pin.sym} 420 120 0 0 {name=la25 lab=sa2}
C {lab_pin.sym} 380 150 0 0 {name=la26 lab=arm_i}
C {lab_pin.sym} 420 180 0 0 {name=la27 lab=sa2}
C {lab_pin.sym} 420 150 0 0 {name=la28 lab=vdd}
C {sg13g2_pr/rppd.sym} 500 75 0 0 {name=RA2 w=2e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 45 0 0 {name=la29 lab=ca2}
C {lab_pin.sym} 500 105 0 0 {name=la30 lab=sa2}
T {bit 2; 4 fingers of 11u x 2u, about 40 fF a unit; 21 kohm per unit width} 380 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MA3P model=sg13_hv_pmos spiceprefix=X w=88u l=2u ng=8 m=1 as=22.72p ad=22.72p ps=155.5u pd=155.5u pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd pre_layout=@pre_layout"}
C {lab_pin.sym} 720 -30 0 0 {name=la31 lab=sa3}
C {lab_pin.sym} 680 0 0 0 {name=la32 lab=lo_in}
C {lab_pin.sym} 720 30 0 0 {name=la33 lab=sa3}
C {lab_pin.sym} 720 0 0 0 {name=la34 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 150 0 0 {name=MA3N model=sg13_hv_pmos spiceprefix=X w=88u l=2u ng=8 m=1 as=22.72p ad=22.72p ps=155.5u pd=155.5u pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd pre_layout=@pre_layout"}
C {lab_pin.sym} 720 120 0 0 {name=la35 lab=sa3}
C {lab_pin.sym} 680 150 0 0 {name=la36 lab=arm_i}
C {lab_pin.sym} 720 180 0 0 {name=la37 lab=sa3}
C {lab_pin.sym} 720 150 0 0 {name=la38 lab=vdd}
C {sg13g2_pr/rppd.sym} 800 75 0 0 {name=RA3 w=4e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 45 0 0 {name=la39 lab=ca3}
C {lab_pin.sym} 800 105 0 0 {name=la40 lab=sa3}
T {bit 3; 8 fingers of 11u x 2u, about 40 fF a unit; 21 kohm per unit width} 680 200 0 0 0.15 0.15 {}

T {Bank B across C2, the same unit scaled to C2, 7u a finger} -300 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 500 0 0 {name=MB0P model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=1 m=1 as=3.127p ad=3.127p ps=22.43u pd=22.43u pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd pre_layout=@pre_layout"}
C {lab_pin.sym} -180 470 0 0 {name=lb1 lab=sb0}
C {lab_pin.sym} -220 500 0 0 {name=lb2 lab=mid_q}
C {lab_pin.sym} -180 530 0 0 {name=lb3 lab=sb0}
C {lab_pin.sym} -180 500 0 0 {name=lb4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 650 0 0 {name=MB0N model=sg13_hv_pmos spiceprefix=X w=7u l=2u ng=1 m=1 as=3.127p ad=3.127p ps=22.43u pd=22.43u pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd pre_layout=@pre_layout"}
C {lab_pin.sym} -180 620 0 0 {name=lb5 lab=sb0}
C {lab_pin.sym} -220 650 0 0 {name=lb6 lab=arm_q}
C {lab_pin.sym} -180 680 0 0 {name=lb7 lab=sb0}
C {lab_pin.sym} -180 650 0 0 {name=lb8 lab=vdd}
C {sg13g2_pr/rppd.sym} -100 575 0 0 {name=RB0 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 545 0 0 {name=lb9 lab=cb0}
C {lab_pin.sym} -100 605 0 0 {name=lb10 lab=sb0}
T {bit 0; 1 finger of 7u x 2u, about 25 fF a unit; 21 kohm per unit width} -220 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 500 0 0 {name=MB1P model=sg13_hv_pmos spiceprefix=X w=14u l=2u ng=2 m=1 as=4.78p ad=4.78p ps=33.73u pd=33.73u pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd pre_layout=@pre_layout"}
C {lab_pin.sym} 120 470 0 0 {name=lb11 lab=sb1}
C {lab_pin.sym} 80 500 0 0 {name=lb12 lab=mid_q}
C {lab_pin.sym} 120 530 0 0 {name=lb13 lab=sb1}
C {lab_pin.sym} 120 500 0 0 {name=lb14 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 650 0 0 {name=MB1N model=sg13_hv_pmos spiceprefix=X w=14u l=2u ng=2 m=1 as=4.78p ad=4.78p ps=33.73u pd=33.73u pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd pre_layout=@pre_layout"}
C {lab_pin.sym} 120 620 0 0 {name=lb15 lab=sb1}
C {lab_pin.sym} 80 650 0 0 {name=lb16 lab=arm_q}
C {lab_pin.sym} 120 680 0 0 {name=lb17 lab=sb1}
C {lab_pin.sym} 120 650 0 0 {name=lb18 lab=vdd}
C {sg13g2_pr/rppd.sym} 200 575 0 0 {name=RB1 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 545 0 0 {name=lb19 lab=cb1}
C {lab_pin.sym} 200 605 0 0 {name=lb20 lab=sb1}
T {bit 1; 2 fingers of 7u x 2u, about 25 fF a unit; 21 kohm per unit width} 80 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=MB2P model=sg13_hv_pmos spiceprefix=X w=28u l=2u ng=4 m=1 as=8.086p ad=8.086p ps=56.34u pd=56.34u pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd pre_layout=@pre_layout"}
C {lab_pin.sym} 420 470 0 0 {name=lb21 lab=sb2}
C {lab_pin.sym} 380 500 0 0 {name=lb22 lab=mid_q}
C {lab_pin.sym} 420 530 0 0 {name=lb23 lab=sb2}
C {lab_pin.sym} 420 500 0 0 {name=lb24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 650 0 0 {name=MB2N model=sg13_hv_pmos spiceprefix=X w=28u l=2u ng=4 m=1 as=8.086p ad=8.086p ps=56.34u pd=56.34u pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd pre_layout=@pre_layout"}
C {lab_pin.sym} 420 620 0 0 {name=lb25 lab=sb2}
C {lab_pin.sym} 380 650 0 0 {name=lb26 lab=arm_q}
C {lab_pin.sym} 420 680 0 0 {name=lb27 lab=sb2}
C {lab_pin.sym} 420 650 0 0 {name=lb28 lab=vdd}
C {sg13g2_pr/rppd.sym} 500 575 0 0 {name=RB2 w=2e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 545 0 0 {name=lb29 lab=cb2}
C {lab_pin.sym} 500 605 0 0 {name=lb30 lab=sb2}
T {bit 2; 4 fingers of 7u x 2u, about 25 fF a unit; 21 kohm per unit width} 380 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 500 0 0 {name=MB3P model=sg13_hv_pmos spiceprefix=X w=56u l=2u ng=8 m=1 as=14.7p ad=14.7p ps=101.5u pd=101.5u pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd pre_layout=@pre_layout"}
C {lab_pin.sym} 720 470 0 0 {name=lb31 lab=sb3}
C {lab_pin.sym} 680 500 0 0 {name=lb32 lab=mid_q}
C {lab_pin.sym} 720 530 0 0 {name=lb33 lab=sb3}
C {lab_pin.sym} 720 500 0 0 {name=lb34 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 650 0 0 {name=MB3N model=sg13_hv_pmos spiceprefix=X w=56u l=2u ng=8 m=1 as=14.7p ad=14.7p ps=101.5u pd=101.5u pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd pre_layout=@pre_layout"}
C {lab_pin.sym} 720 620 0 0 {name=lb35 lab=sb3}
C {lab_pin.sym} 680 650 0 0 {name=lb36 lab=arm_q}
C {lab_pin.sym} 720 680 0 0 {name=lb37 lab=sb3}
C {lab_pin.sym} 720 650 0 0 {name=lb38 lab=vdd}
C {sg13g2_pr/rppd.sym} 800 575 0 0 {name=RB3 w=4e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 545 0 0 {name=lb39 lab=cb3}
C {lab_pin.sym} 800 605 0 0 {name=lb40 lab=sb3}
T {bit 3; 8 fingers of 7u x 2u, about 25 fF a unit; 21 kohm per unit width} 680 700 0 0 0.15 0.15 {}

T {Wiring of the drawn core} 1100 -100 0 0 0.3 0.3 {}
T {Node capacitance of the lo_core extraction, with the loads to vdd and vss lumped to vss. The couplings from each gate net to its varactor midpoint stay separate, because lumping them to ground moves 5.2 GHz by 2.6 degrees.} 1100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 50 0 0 {name=CW1 model=cparasitic C=88f spiceprefix=X}
C {lab_pin.sym} 1100 20 0 0 {name=lw1 lab=arm_i}
C {lab_pin.sym} 1100 80 0 0 {name=lw2 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 50 0 0 {name=CW2 model=cparasitic C=66f spiceprefix=X}
C {lab_pin.sym} 1200 20 0 0 {name=lw3 lab=arm_q}
C {lab_pin.sym} 1200 80 0 0 {name=lw4 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 50 0 0 {name=CW3 model=cparasitic C=63f spiceprefix=X}
C {lab_pin.sym} 1300 20 0 0 {name=lw5 lab=lo_in}
C {lab_pin.sym} 1300 80 0 0 {name=lw6 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 50 0 0 {name=CW4 model=cparasitic C=51f spiceprefix=X}
C {lab_pin.sym} 1400 20 0 0 {name=lw7 lab=mid_q}
C {lab_pin.sym} 1400 80 0 0 {name=lw8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 50 0 0 {name=CW5 model=cparasitic C=2.8f spiceprefix=X}
C {lab_pin.sym} 1500 20 0 0 {name=lw9 lab=lo_in}
C {lab_pin.sym} 1500 80 0 0 {name=lw10 lab=arm_i}
C {sg13g2_pr/cap_cpara.sym} 1600 50 0 0 {name=CW6 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1600 20 0 0 {name=lw11 lab=mid_q}
C {lab_pin.sym} 1600 80 0 0 {name=lw12 lab=arm_q}
C {sg13g2_pr/cap_cpara.sym} 1100 200 0 0 {name=CW7 model=cparasitic C=1.43f spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=lw13 lab=lo_in}
C {lab_pin.sym} 1100 230 0 0 {name=lw14 lab=sa0}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=CW8 model=cparasitic C=1.47f spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=lw15 lab=arm_i}
C {lab_pin.sym} 1200 230 0 0 {name=lw16 lab=sa0}
C {sg13g2_pr/cap_cpara.sym} 1300 200 0 0 {name=CW9 model=cparasitic C=9.3f spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=lw17 lab=sa0}
C {lab_pin.sym} 1300 230 0 0 {name=lw18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 200 0 0 {name=CW10 model=cparasitic C=2.81f spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=lw19 lab=lo_in}
C {lab_pin.sym} 1400 230 0 0 {name=lw20 lab=sa1}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=CW11 model=cparasitic C=2.4f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=lw21 lab=arm_i}
C {lab_pin.sym} 1500 230 0 0 {name=lw22 lab=sa1}
C {sg13g2_pr/cap_cpara.sym} 1600 200 0 0 {name=CW12 model=cparasitic C=10.9f spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=lw23 lab=sa1}
C {lab_pin.sym} 1600 230 0 0 {name=lw24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 350 0 0 {name=CW13 model=cparasitic C=4.96f spiceprefix=X}
C {lab_pin.sym} 1100 320 0 0 {name=lw25 lab=lo_in}
C {lab_pin.sym} 1100 380 0 0 {name=lw26 lab=sa2}
C {sg13g2_pr/cap_cpara.sym} 1200 350 0 0 {name=CW14 model=cparasitic C=4.72f spiceprefix=X}
C {lab_pin.sym} 1200 320 0 0 {name=lw27 lab=arm_i}
C {lab_pin.sym} 1200 380 0 0 {name=lw28 lab=sa2}
C {sg13g2_pr/cap_cpara.sym} 1300 350 0 0 {name=CW15 model=cparasitic C=12.1f spiceprefix=X}
C {lab_pin.sym} 1300 320 0 0 {name=lw29 lab=sa2}
C {lab_pin.sym} 1300 380 0 0 {name=lw30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 350 0 0 {name=CW16 model=cparasitic C=9.53f spiceprefix=X}
C {lab_pin.sym} 1400 320 0 0 {name=lw31 lab=lo_in}
C {lab_pin.sym} 1400 380 0 0 {name=lw32 lab=sa3}
C {sg13g2_pr/cap_cpara.sym} 1500 350 0 0 {name=CW17 model=cparasitic C=9.34f spiceprefix=X}
C {lab_pin.sym} 1500 320 0 0 {name=lw33 lab=arm_i}
C {lab_pin.sym} 1500 380 0 0 {name=lw34 lab=sa3}
C {sg13g2_pr/cap_cpara.sym} 1600 350 0 0 {name=CW18 model=cparasitic C=15.5f spiceprefix=X}
C {lab_pin.sym} 1600 320 0 0 {name=lw35 lab=sa3}
C {lab_pin.sym} 1600 380 0 0 {name=lw36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 500 0 0 {name=CW19 model=cparasitic C=0.99f spiceprefix=X}
C {lab_pin.sym} 1100 470 0 0 {name=lw37 lab=mid_q}
C {lab_pin.sym} 1100 530 0 0 {name=lw38 lab=sb0}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=CW20 model=cparasitic C=0.89f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=lw39 lab=arm_q}
C {lab_pin.sym} 1200 530 0 0 {name=lw40 lab=sb0}
C {sg13g2_pr/cap_cpara.sym} 1300 500 0 0 {name=CW21 model=cparasitic C=6.9f spiceprefix=X}
C {lab_pin.sym} 1300 470 0 0 {name=lw41 lab=sb0}
C {lab_pin.sym} 1300 530 0 0 {name=lw42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 500 0 0 {name=CW22 model=cparasitic C=2.17f spiceprefix=X}
C {lab_pin.sym} 1400 470 0 0 {name=lw43 lab=mid_q}
C {lab_pin.sym} 1400 530 0 0 {name=lw44 lab=sb1}
C {sg13g2_pr/cap_cpara.sym} 1500 500 0 0 {name=CW23 model=cparasitic C=1.79f spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=lw45 lab=arm_q}
C {lab_pin.sym} 1500 530 0 0 {name=lw46 lab=sb1}
C {sg13g2_pr/cap_cpara.sym} 1600 500 0 0 {name=CW24 model=cparasitic C=8.6f spiceprefix=X}
C {lab_pin.sym} 1600 470 0 0 {name=lw47 lab=sb1}
C {lab_pin.sym} 1600 530 0 0 {name=lw48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 650 0 0 {name=CW25 model=cparasitic C=3.73f spiceprefix=X}
C {lab_pin.sym} 1100 620 0 0 {name=lw49 lab=mid_q}
C {lab_pin.sym} 1100 680 0 0 {name=lw50 lab=sb2}
C {sg13g2_pr/cap_cpara.sym} 1200 650 0 0 {name=CW26 model=cparasitic C=3.53f spiceprefix=X}
C {lab_pin.sym} 1200 620 0 0 {name=lw51 lab=arm_q}
C {lab_pin.sym} 1200 680 0 0 {name=lw52 lab=sb2}
C {sg13g2_pr/cap_cpara.sym} 1300 650 0 0 {name=CW27 model=cparasitic C=9.8f spiceprefix=X}
C {lab_pin.sym} 1300 620 0 0 {name=lw53 lab=sb2}
C {lab_pin.sym} 1300 680 0 0 {name=lw54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 650 0 0 {name=CW28 model=cparasitic C=7.13f spiceprefix=X}
C {lab_pin.sym} 1400 620 0 0 {name=lw55 lab=mid_q}
C {lab_pin.sym} 1400 680 0 0 {name=lw56 lab=sb3}
C {sg13g2_pr/cap_cpara.sym} 1500 650 0 0 {name=CW29 model=cparasitic C=6.98f spiceprefix=X}
C {lab_pin.sym} 1500 620 0 0 {name=lw57 lab=arm_q}
C {lab_pin.sym} 1500 680 0 0 {name=lw58 lab=sb3}
C {sg13g2_pr/cap_cpara.sym} 1600 650 0 0 {name=CW30 model=cparasitic C=13.2f spiceprefix=X}
C {lab_pin.sym} 1600 620 0 0 {name=lw59 lab=sb3}
C {lab_pin.sym} 1600 680 0 0 {name=lw60 lab=vss}
