Iroise-Quad model run: IF amplifier transfer on its quad load
* ------------------------------------------------------------------------------
* if_ac.sp  IF amplifiers against the front's IF-amplifier input load
* ------------------------------------------------------------------------------
* The IF amplifiers and the bias cell are simulated from their extractions,
* the quads from their schematic.
* The same differential current enters three quads with a balanced LO: one
* on the front runs' input load (4 kohm into a held virtual ground), one on
* the I amplifier and one on the Q amplifier, each amplifier loaded as at
* the macro's pins. An "if" line holds each amplifier's transfer from the
* front load's voltage to its output.

.param band = 0

vdd     vdd     0  {vdd}
bibias  0 ibias  i = {100u/300.15} * (temper + 273.15)

* bias rails
xbias ibias vb_rf vb_lo vb_casc vb_pair vcm_if idac iif_i iif_q vdd 0 bias
ridac idac  0 10k
vswq  swq   0  {band*vdd}
vswqb swqb  0  {(1 - band)*vdd}

* quads with a balanced LO, IF current injected at their outputs
vlo   lo_s  0  {vdd - 0.04}
rlop  lo_s  lop 92
rlon  lo_s  lon 92
xqf   lop lon epf enf ofp ofn vb_lo vdd 0 quad
xqi   lop lon epi eni oip oin vb_lo vdd 0 quad
xqq   lop lon epq enq oqp oqn vb_lo vdd 0 quad
iepf  epf 0 0.4m
ienf  enf 0 0.4m
iepi  epi 0 0.4m
ieni  eni 0 0.4m
iepq  epq 0 0.4m
ienq  enq 0 0.4m
iofp  ofp 0 dc 0 ac 1u
iofn  ofn 0 dc 0 ac 1u 180
ioip  oip 0 dc 0 ac 1u
ioin  oin 0 dc 0 ac 1u 180
ioqp  oqp 0 dc 0 ac 1u
ioqn  oqn 0 dc 0 ac 1u 180

* front runs' IF-amplifier input load
rinp  ofp vgf 4k
rinn  ofn vgf 4k
rfb   vgf vcm_if 4k
cvg   vgf 0 1n
cqp   ofp 0 0.3p
cqn   ofn 0 0.3p

* IF amplifiers, I held straight, Q crossed in the 5.2 GHz band
xifi  oip oin if_ip if_in if_ip if_in 0   vdd  iif_i vcm_if vdd 0 if_amp
xifq  oqp oqn if_qp if_qn if_qp if_qn swq swqb iif_q vcm_if vdd 0 if_amp

* pin loads
rli   if_ip if_in 2k
cli1  if_ip 0 1p
cli2  if_in 0 1p
rlq   if_qp if_qn 2k
clq1  if_qp 0 1p
clq2  if_qn 0 1p

.control
foreach band 0 1
  alterparam band = $band
  reset
  ac lin 1 20e6 20e6
  let hi = (v(if_ip) - v(if_in))/(v(ofp) - v(ofn))
  let hq = (v(if_qp) - v(if_qn))/(v(ofp) - v(ofn))
  let ir = real(hi)
  let ii = imag(hi)
  let qr = real(hq)
  let qi = imag(hq)
  echo "if $band $&ir $&ii $&qr $&qi"
  destroy all
end
.endc
.end
