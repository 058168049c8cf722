* ------------------------------------------------------------------------------
* supplies.inc  Steady supplies and PTAT bench bias current
* ------------------------------------------------------------------------------
vdd     vdd     0  {vdd}
vdig    vdd_dig 0  {vdd_dig}
bibias  0 ibias  i = {100u/300.15} * (temper + 273.15)

