Iroise-Quad test-bus cell bench: reading error at the tester's meter
* ------------------------------------------------------------------------------
* test_bus.sp  Meter reading at every select code, open at code 0
* ------------------------------------------------------------------------------
* test_bus is simulated from its extraction.
.param tsel_code = 0
.param tsl2 = {floor(tsel_code/4)}
.param tsl1 = {floor(tsel_code/2) - 2*floor(tsel_code/4)}
.param tsl0 = {tsel_code - 2*floor(tsel_code/2)}

vdd   vdd  0 {vdd}

* ------------------------------------------------------------------------------
* Select lines
* ------------------------------------------------------------------------------
* Held at vdd or vss through 5 kohm, about the level shifter's output
* resistance.
vs0   s0d  0 {tsl0*vdd}
vs1   s1d  0 {tsl1*vdd}
vs2   s2d  0 {tsl2*vdd}
vs0b  s0bd 0 {vdd - tsl0*vdd}
vs1b  s1bd 0 {vdd - tsl1*vdd}
vs2b  s2bd 0 {vdd - tsl2*vdd}
rs0   s0d  s0  5k
rs1   s1d  s1  5k
rs2   s2d  s2  5k
rs0b  s0bd s0b 5k
rs1b  s1bd s1b 5k
rs2b  s2bd s2b 5k

* bias nodes at distinct levels across the rail range
vn1   n1 0 0.5
vn2   n2 0 0.9
vn3   n3 0 1.3
vn4   n4 0 1.7
vn5   n5 0 2.1
vn6   n6 0 2.5
vn7   n7 0 {vdd - 0.1}

xdut  s0 s1 s2 s0b s1b s2b n1 n2 n3 n4 n5 n6 n7 tbus vdd 0 test_bus

* tester's meter
rmeter tbus 0 10meg

.control
foreach code 0 1 2 3 4 5 6 7
  alterparam tsel_code = $code
  reset
  op
  if $code = 0
    let error_mv = 1e3*abs(v(tbus))
  else
    let error_mv = 1e3*abs(v(tbus) - v(n{$code}))
  end
  echo "error_mv = $&error_mv"
end
.endc
.end
