Iroise-Quad level shifter bench: output levels and delay
* ------------------------------------------------------------------------------
* level_shifter.sp  Delay to full output levels, both edges
* ------------------------------------------------------------------------------
* level_shifter is simulated from its extraction.
.param edge = 100p

vdd   vdd     0 {vdd}
vdig  vdd_dig 0 {vdd_dig}

* input at vdd_dig through 200 ohm, high from 5 to 45 ns
vin   src 0 pwl(0 0 5n 0 {5n+edge} {vdd_dig} 45n {vdd_dig} {45n+edge} 0)
rin   src in 200

xdut  in out outb vdd_dig vdd 0 level_shifter

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* The band bit carries the heaviest load of the twelve: the gates of the Q IF
* amplifier's input cross switches, two PMOS and two NMOS on each output.
xlp1  vdd out  vdd vdd sg13_hv_pmos w=96u l=0.45u ng=12 as=23p ad=20p ps=121u pd=106u
xlp2  vdd out  vdd vdd sg13_hv_pmos w=96u l=0.45u ng=12 as=23p ad=20p ps=121u pd=106u
xln1  0   out  0   0   sg13_hv_nmos w=10u l=0.45u ng=2  as=3.4p ad=1.7p ps=13.4u pd=6.7u
xln2  0   out  0   0   sg13_hv_nmos w=10u l=0.45u ng=2  as=3.4p ad=1.7p ps=13.4u pd=6.7u
xlp3  vdd outb vdd vdd sg13_hv_pmos w=96u l=0.45u ng=12 as=23p ad=20p ps=121u pd=106u
xlp4  vdd outb vdd vdd sg13_hv_pmos w=96u l=0.45u ng=12 as=23p ad=20p ps=121u pd=106u
xln3  0   outb 0   0   sg13_hv_nmos w=10u l=0.45u ng=2  as=3.4p ad=1.7p ps=13.4u pd=6.7u
xln4  0   outb 0   0   sg13_hv_nmos w=10u l=0.45u ng=2  as=3.4p ad=1.7p ps=13.4u pd=6.7u

.options klu gminfactor=3

.control
tran 10p 90n 0 10p
let mid  = v(vdd_dig)[0]/2
let high = 0.9*v(vdd)[0]
let low  = 0.1*v(vdd)[0]
meas tran out_rise  trig v(in) val=$&mid rise=1 targ v(out)  val=$&high rise=1
meas tran outb_fall trig v(in) val=$&mid rise=1 targ v(outb) val=$&low  fall=1
meas tran out_fall  trig v(in) val=$&mid fall=1 targ v(out)  val=$&low  fall=1
meas tran outb_rise trig v(in) val=$&mid fall=1 targ v(outb) val=$&high rise=1
foreach delay out_rise outb_fall out_fall outb_rise
  let delay_ns = 1e9*$delay
  echo "delay_ns = $&delay_ns"
end
.endc
.end
