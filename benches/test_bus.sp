Iroise-Quad test-bus bench: every select code, and every gate off at code 0
* ------------------------------------------------------------------------------
* test_bus.sp  Test-bus selection, isolation at code 0
* ------------------------------------------------------------------------------
* test_bus and the level shifters are simulated from their extractions.
.param tsel_code = 0
.param tbus_level = 0
.param edge = 100p
.param tsl2 = {floor(tsel_code/4)}
.param tsl1 = {floor(tsel_code/2) - 2*floor(tsel_code/4)}
.param tsl0 = {tsel_code - 2*floor(tsel_code/2)}

vdd   vdd     0 {vdd}
vdig  vdd_dig 0 {vdd_dig}

* select bits at vdd_dig through 200 ohm with 100 ps edges
vt0 tsel0s 0 pwl(0 0 1n 0 {1n+edge} {tsl0*vdd_dig})
vt1 tsel1s 0 pwl(0 0 1n 0 {1n+edge} {tsl1*vdd_dig})
vt2 tsel2s 0 pwl(0 0 1n 0 {1n+edge} {tsl2*vdd_dig})
rt0 tsel0s tsel0 200
rt1 tsel1s tsel1 200
rt2 tsel2s tsel2 200
xls0 tsel0 s0 s0b vdd_dig vdd 0 level_shifter
xls1 tsel1 s1 s1b vdd_dig vdd 0 level_shifter
xls2 tsel2 s2 s2b vdd_dig vdd 0 level_shifter

* bias nodes at distinct levels across the rail range
vn1 n1 0 0.5
vn2 n2 0 0.9
vn3 n3 0 1.3
vn4 n4 0 1.7
vn5 n5 0 2.1
vn6 n6 0 2.5
vn7 n7 0 {vdd - 0.1}

xtb s0 s1 s2 s0b s1b s2b n1 n2 n3 n4 n5 n6 n7 tbus vdd 0 test_bus

* KLU with gmin stepping in steps of 3, as in the macro benches
.options klu gminfactor=3

* tester: a 10 Mohm meter, or a source that holds the pin for the leakage check
rmeter tbus 0 10meg
vforce tforce 0 {tbus_level}
sforce tbus tforce ctl 0 swforce
vctl   ctl 0 0
.model swforce sw vt=0.5 ron=1 roff=1e12

.control
* selected level at each code, pin read by the meter
foreach code 1 2 3 4 5 6 7
  alterparam tsel_code = $code
  reset
  tran 0.1n 300n 0 1n
  let error_mv = 1e3*(v(tbus)[length(v(tbus))-1] - v(n{$code})[length(v(tbus))-1])
  echo "tbus_error_mv = $&error_mv"
end

* code 0: every gate off and no current from any node with the pin held
alterparam tsel_code = 0
alter vctl dc = 1
foreach level 0 3.3
  alterparam tbus_level = $level
  reset
  tran 0.1n 50n 0 1n
  let last = length(v(tbus)) - 1
  let leak = abs(i(vn1)[last]) + abs(i(vn2)[last]) + abs(i(vn3)[last]) + abs(i(vn4)[last])
  let leak = leak + abs(i(vn5)[last]) + abs(i(vn6)[last]) + abs(i(vn7)[last])
  let leak_na = leak*1e9
  echo "leak_code0_na = $&leak_na"
  let on = 0
  let on = on + (v(xtb.en1)[last] gt 0.5) + (v(xtb.en2)[last] gt 0.5) + (v(xtb.en3)[last] gt 0.5)
  let on = on + (v(xtb.en4)[last] gt 0.5) + (v(xtb.en5)[last] gt 0.5) + (v(xtb.en6)[last] gt 0.5)
  let on = on + (v(xtb.en7)[last] gt 0.5)
  echo "gates_on_code0 = $&on"
end
.endc
.end
