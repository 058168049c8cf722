Iroise-Quad bias cell bench: mirror legs into their macro loads
* ------------------------------------------------------------------------------
* bias.sp  Mirror leg currents against ibias
* ------------------------------------------------------------------------------
* bias is simulated from its extraction.
vdd    vdd   0      {vdd}
bibias 0     ibsrc  i = {100u/300.15} * (temper + 273.15)
vsib   ibsrc ibias  0

* ------------------------------------------------------------------------------
* Leg loads
* ------------------------------------------------------------------------------
* Each leg runs through a zero-volt sense source into a copy of the diode that
* takes it in the macro: the balun DAC's reference diode and the IF
* amplifiers' bias diodes.
vsdac  idac   dac   0
vsifi  iif_i  ifi   0
vsifq  iif_q  ifq   0
xmr    dac    dac   0  0  sg13_hv_nmos w=32u l=1u ng=8 as=8.64p ad=7.2p ps=50.4u pd=39.6u
xmbi   ifi    ifi   0  0  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbq   ifq    ifq   0  0  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xdut ibias vb_rf vb_lo vb_casc vb_pair vcm_if idac iif_i iif_q vdd 0 bias

.control
op
let ib = i(vsib)
let err_dac = 100*abs(i(vsdac)/ib - 1)
let err_ifi = 100*abs(i(vsifi)/(0.2*ib) - 1)
let err_ifq = 100*abs(i(vsifq)/(0.2*ib) - 1)
echo "leg_error_pct = $&err_dac"
echo "leg_error_pct = $&err_ifi"
echo "leg_error_pct = $&err_ifq"
.endc
.end
