v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_shifter.sch  1.2 V to vdd trim-bit level shifter} -200 -600 0 0 0.5 0.5 {}
T {MNOFF pulls y low while vdd_dig is off, so out is low and outb high before the controller is powered} -200 -560 0 0 0.3 0.3 {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -480 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -460 0 0 {name=p3 lab=outb}
C {iopin.sym} -300 -440 0 0 {name=p4 lab=vdd_dig}
C {iopin.sym} -300 -420 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -400 0 0 {name=p6 lab=vss}

T {input inverter} -100 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -250 0 0 {name=MPI model=sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} -80 -280 0 0 {name=l1 lab=vdd_dig}
C {lab_pin.sym} -120 -250 0 0 {name=l2 lab=in}
C {lab_pin.sym} -80 -220 0 0 {name=l3 lab=inb}
C {lab_pin.sym} -80 -250 0 0 {name=l4 lab=vdd_dig}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -150 0 0 {name=MNI model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} -80 -180 0 0 {name=l5 lab=inb}
C {lab_pin.sym} -120 -150 0 0 {name=l6 lab=in}
C {lab_pin.sym} -80 -120 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -80 -150 0 0 {name=l8 lab=vss}

T {latch} 100 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -250 0 0 {name=MP1 model=sg13_hv_pmos w=0.5u l=1.0u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -280 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 80 -250 0 0 {name=l10 lab=y}
C {lab_pin.sym} 120 -220 0 0 {name=l11 lab=x}
C {lab_pin.sym} 120 -250 0 0 {name=l12 lab=vdd}
T {weak, so 1.08 V gates win at 3.3 V} 140 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -250 0 0 {name=MP2 model=sg13_hv_pmos w=0.5u l=1.0u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 280 -250 0 0 {name=l14 lab=x}
C {lab_pin.sym} 320 -220 0 0 {name=l15 lab=y}
C {lab_pin.sym} 320 -250 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -150 0 0 {name=MN1 model=sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=l17 lab=x}
C {lab_pin.sym} 80 -150 0 0 {name=l18 lab=in}
C {lab_pin.sym} 120 -120 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 120 -150 0 0 {name=l20 lab=vss}
T {wide, about 0.4 V overdrive at 1.08 V} 140 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -150 0 0 {name=MN2 model=sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l21 lab=y}
C {lab_pin.sym} 280 -150 0 0 {name=l22 lab=inb}
C {lab_pin.sym} 320 -120 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 -150 0 0 {name=l24 lab=vss}

T {vdd_dig detector} 500 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -250 0 0 {name=MPD model=sg13_hv_pmos w=0.3u l=20u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -280 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 480 -250 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 520 -220 0 0 {name=l27 lab=dig_off}
C {lab_pin.sym} 520 -250 0 0 {name=l28 lab=vdd}
T {long pull-up, about 1 uA} 540 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -150 0 0 {name=MND model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l29 lab=dig_off}
C {lab_pin.sym} 480 -150 0 0 {name=l30 lab=vdd_dig}
C {lab_pin.sym} 520 -120 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 520 -150 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -150 0 0 {name=MNOFF model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l33 lab=y}
C {lab_pin.sym} 680 -150 0 0 {name=l34 lab=dig_off}
C {lab_pin.sym} 720 -120 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 720 -150 0 0 {name=l36 lab=vss}

T {output inverters} 900 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -250 0 0 {name=MPO model=sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -280 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 880 -250 0 0 {name=l38 lab=x}
C {lab_pin.sym} 920 -220 0 0 {name=l39 lab=out}
C {lab_pin.sym} 920 -250 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -150 0 0 {name=MNO model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l41 lab=out}
C {lab_pin.sym} 880 -150 0 0 {name=l42 lab=x}
C {lab_pin.sym} 920 -120 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 -150 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -250 0 0 {name=MPOB model=sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1080 -250 0 0 {name=l46 lab=y}
C {lab_pin.sym} 1120 -220 0 0 {name=l47 lab=outb}
C {lab_pin.sym} 1120 -250 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -150 0 0 {name=MNOB model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 0 {name=l49 lab=outb}
C {lab_pin.sym} 1080 -150 0 0 {name=l50 lab=y}
C {lab_pin.sym} 1120 -120 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1120 -150 0 0 {name=l52 lab=vss}

C {sg13g2_pr/cap_cpara.sym} 1300 -150 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 -180 0 0 {name=l53 lab=x}
C {lab_pin.sym} 1300 -120 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -150 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 -180 0 0 {name=l55 lab=y}
C {lab_pin.sym} 1400 -120 0 0 {name=l56 lab=vss}
