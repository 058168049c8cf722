Iroise-Quad model run: RF stage gain against input level
* ------------------------------------------------------------------------------
* mixer_compression.sp  Micromixer output current at two RF levels
* ------------------------------------------------------------------------------
* The micromixer and the bias cell are simulated from their extractions,
* the quads from their schematic.
* The micromixer feeds two quads with a balanced LO through zero-volt
* sources, which read its four output currents. A "mix" line holds the RF
* level, the pin voltage and the I and Q differential output currents, each
* a complex fundamental at 2.4 GHz.

.param rf_dbm = -40
.param f_rf   = 2.4e9
.param rf_amp = {2*sqrt(0.1*10**(rf_dbm/10))}

vdd     vdd     0  {vdd}
bibias  0 ibias  i = {100u/300.15} * (temper + 273.15)

* bias rails
xbias ibias vb_rf vb_lo vb_casc vb_pair vcm_if idac iif_i iif_q vdd 0 bias
ridac idac  0 10k
riifi iif_i 0 10k
riifq iif_q 0 10k

* RF through 50 ohm and a DC block
vrf   rf_src 0 dc 0 sin(0 {rf_amp} {f_rf})
rrf   rf_src rf_blk 50
crf   rf_blk rf_in 100p

* RF stage into two quads with a balanced LO
xmm   rf_in oip_i oin_i oip_q oin_q vb_rf vdd 0 micromixer
vsip  oip_i epi 0
vsin  oin_i eni 0
vsqp  oip_q epq 0
vsqn  oin_q enq 0
vlo   lo_s  0  {vdd - 0.04}
rlop  lo_s  lop 92
rlon  lo_s  lon 92
xqi   lop lon epi eni oqip oqin vb_lo vdd 0 quad
xqq   lop lon epq enq oqqp oqqn vb_lo vdd 0 quad
rlip  oqip vgi 4k
rlin  oqin vgi 4k
rfbi  vgi  vcm_if 4k
cvgi  vgi  0 1n
rlqp  oqqp vgq 4k
rlqn  oqqn vgq 4k
rfbq  vgq  vcm_if 4k
cvgq  vgq  0 1n

* KLU with gmin stepping in steps of 3, as in the whole-macro benches
.options method=trap klu gminfactor=3
.save v(rf_in) i(vsip) i(vsin) i(vsqp) i(vsqn)

.control
* 5 ns window after 10 ns, 12 RF periods
foreach level -40 -20
  alterparam rf_dbm = $level
  reset
  tran 1p 15n 10n 2.5p
  linearize
  let w  = 2*pi*2.4e9*time
  let vp = v(rf_in)
  let di = i(vsip) - i(vsin)
  let dq = i(vsqp) - i(vsqn)
  let pr = 2*mean(vp*cos(w))
  let pi_ = -2*mean(vp*sin(w))
  let ir = 2*mean(di*cos(w))
  let ii = -2*mean(di*sin(w))
  let qr = 2*mean(dq*cos(w))
  let qi = -2*mean(dq*sin(w))
  echo "mix $level $&pr $&pi_ $&ir $&ii $&qr $&qi"
  destroy all
end
.endc
.end
