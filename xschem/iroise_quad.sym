v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path iroise_quad.sym]]/../spice/iroise_quad.spice])"
}
V {}
S {}
E {}
T {@symname} -60 -20 0 0 0.4 0.4 {}
T {@name} -40 20 0 0 0.3 0.3 {}
T {2.4 / 5.2 GHz I/Q down-converter} -120 60 0 0 0.2 0.2 {}
P 4 5 -160 -300 160 -300 160 300 -160 300 -160 -300 {}
L 4 -40 -320 -40 -300 {}
L 4 40 -320 40 -300 {}
L 4 0 300 0 320 {}
L 4 -180 -260 -160 -260 {}
L 4 -180 -220 -160 -220 {}
L 4 -180 -180 -160 -180 {}
L 4 180 -260 160 -260 {}
L 4 180 -240 160 -240 {}
L 4 180 -200 160 -200 {}
L 4 180 -180 160 -180 {}
L 4 180 -120 160 -120 {}
L 4 -180 -120 -160 -120 {}
L 4 -180 -100 -160 -100 {}
L 4 -180 -80 -160 -80 {}
L 4 -180 -60 -160 -60 {}
L 4 -180 -20 -160 -20 {}
L 4 -180 0 -160 0 {}
L 4 -180 20 -160 20 {}
L 4 -180 40 -160 40 {}
L 4 -180 80 -160 80 {}
L 4 -180 120 -160 120 {}
L 4 -180 140 -160 140 {}
L 4 -180 160 -160 160 {}
B 5 -42.5 -322.5 -37.5 -317.5 {name=vdd dir=inout}
B 5 -2.5 317.5 2.5 322.5 {name=vss dir=inout}
B 5 37.5 -322.5 42.5 -317.5 {name=vdd_dig dir=inout}
B 5 -182.5 -262.5 -177.5 -257.5 {name=lo_in dir=in}
B 5 -182.5 -222.5 -177.5 -217.5 {name=rf_in dir=in}
B 5 -182.5 -182.5 -177.5 -177.5 {name=ibias dir=in}
B 5 177.5 -262.5 182.5 -257.5 {name=if_ip dir=out}
B 5 177.5 -242.5 182.5 -237.5 {name=if_in dir=out}
B 5 177.5 -202.5 182.5 -197.5 {name=if_qp dir=out}
B 5 177.5 -182.5 182.5 -177.5 {name=if_qn dir=out}
B 5 177.5 -122.5 182.5 -117.5 {name=tbus dir=inout}
B 5 -182.5 -122.5 -177.5 -117.5 {name=var0 dir=in}
B 5 -182.5 -102.5 -177.5 -97.5 {name=var1 dir=in}
B 5 -182.5 -82.5 -177.5 -77.5 {name=var2 dir=in}
B 5 -182.5 -62.5 -177.5 -57.5 {name=var3 dir=in}
B 5 -182.5 -22.5 -177.5 -17.5 {name=bal0 dir=in}
B 5 -182.5 -2.5 -177.5 2.5 {name=bal1 dir=in}
B 5 -182.5 17.5 -177.5 22.5 {name=bal2 dir=in}
B 5 -182.5 37.5 -177.5 42.5 {name=bal3 dir=in}
B 5 -182.5 77.5 -177.5 82.5 {name=band dir=in}
B 5 -182.5 117.5 -177.5 122.5 {name=tsel0 dir=in}
B 5 -182.5 137.5 -177.5 142.5 {name=tsel1 dir=in}
B 5 -182.5 157.5 -177.5 162.5 {name=tsel2 dir=in}
T {vdd} -45 -295 0 0 0.2 0.2 {}
T {vdd_dig} 35 -295 0 0 0.2 0.2 {}
T {vss} -5 280 0 0 0.2 0.2 {}
T {lo_in} -155 -266 0 0 0.2 0.2 {}
T {rf_in} -155 -226 0 0 0.2 0.2 {}
T {ibias} -155 -186 0 0 0.2 0.2 {}
T {if_ip} 155 -266 0 1 0.2 0.2 {}
T {if_in} 155 -246 0 1 0.2 0.2 {}
T {if_qp} 155 -206 0 1 0.2 0.2 {}
T {if_qn} 155 -186 0 1 0.2 0.2 {}
T {tbus} 155 -126 0 1 0.2 0.2 {}
T {var0} -155 -126 0 0 0.2 0.2 {}
T {var1} -155 -106 0 0 0.2 0.2 {}
T {var2} -155 -86 0 0 0.2 0.2 {}
T {var3} -155 -66 0 0 0.2 0.2 {}
T {bal0} -155 -26 0 0 0.2 0.2 {}
T {bal1} -155 -6 0 0 0.2 0.2 {}
T {bal2} -155 14 0 0 0.2 0.2 {}
T {bal3} -155 34 0 0 0.2 0.2 {}
T {band} -155 74 0 0 0.2 0.2 {}
T {tsel0} -155 114 0 0 0.2 0.2 {}
T {tsel1} -155 134 0 0 0.2 0.2 {}
T {tsel2} -155 154 0 0 0.2 0.2 {}
