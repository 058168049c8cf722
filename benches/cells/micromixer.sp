Iroise-Quad micromixer bench: RF input match and transconductance
* ------------------------------------------------------------------------------
* micromixer.sp  RF return loss and output current, both bands
* ------------------------------------------------------------------------------
* micromixer is simulated from its extraction.
* Small-signal AC at the operating point with the LO off. Each output feeds
* the emitter pair of a quad whose bases sit at vb_lo, so the stage sees the
* quads' emitter impedance at their DC level. An AC current is fed into
* rf_in while the pin sits on its 50 ohm source, and the current taken by
* the source path (v(rf_blk)/50) is subtracted.

vdd   vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Bias rails
* ------------------------------------------------------------------------------
* The bias cell's vb_rf and vb_lo legs, fed by the PTAT bench current
bibias 0 vb_rf i = {100u/300.15}*(temper + 273.15)
xqr1  vb_rf vb_rf rf2 0 npn13G2 Nx=1
xqr2  rf2   rf2   rf3 0 npn13G2 Nx=1
xrrf  rf3   0     0   rppd w=0.5e-6 l=0.69e-6 m=1 b=0
xrtl  vdd   vb_lo 0   rppd w=0.5e-6 l=36.85e-6 m=1 b=0
xql1  vb_lo vb_lo lo2 0 npn13G2 Nx=1
xql2  lo2   lo2   lo3 0 npn13G2 Nx=1
xrbl  lo3   0     0   rppd w=0.5e-6 l=59.35e-6 m=1 b=0
xcdl  vb_lo 0     cap_cmim w=30e-6 l=30e-6 m=1

* ------------------------------------------------------------------------------
* RF source and stage
* ------------------------------------------------------------------------------
rrf   rf_blk 0 50
crf   rf_blk rf_in 100p
irf   0 rf_in dc 0 ac 1

xdut  rf_in oip_i oin_i oip_q oin_q vb_rf vdd 0 micromixer

* ------------------------------------------------------------------------------
* Quad emitter loads
* ------------------------------------------------------------------------------
* Zero-volt sources read the four output currents. The LO ports of each quad
* sit at AC ground behind the balun's output resistance.
vsip  oip_i epi 0
vsin  oin_i eni 0
vsqp  oip_q epq 0
vsqn  oin_q enq 0
vlo   lo_s 0 {vdd - 0.04}

.subckt quad_load emp emn lo_s vb_lo vdd
rlop lo_s  lop 92
rlon lo_s  lon 92
xcp  lop   bp  cap_cmim w=20e-6 l=20e-6 m=1
xcn  lon   bn  cap_cmim w=20e-6 l=20e-6 m=1
xrbp vb_lo bp  0 rppd w=0.5e-6 l=8e-6 m=1 b=0
xrbn vb_lo bn  0 rppd w=0.5e-6 l=8e-6 m=1 b=0
xq1  outp  bp  emp 0 npn13G2 Nx=1
xq2  outn  bn  emp 0 npn13G2 Nx=1
xq3  outp  bn  emn 0 npn13G2 Nx=1
xq4  outn  bp  emn 0 npn13G2 Nx=1
rlp  vdd   outp 1.1k
rln  vdd   outn 1.1k
.ends quad_load

xqi   epi eni lo_s vb_lo vdd quad_load
xqq   epq enq lo_s vb_lo vdd quad_load

.control
* ------------------------------------------------------------------------------
* One point a band
* ------------------------------------------------------------------------------
* The worst band is kept in the const plot, which destroy all leaves alone.
let worst = 1e3
foreach fr 2.4e9 5.2e9
  set band = _5g2
  if $fr = 2.4e9
    set band = _2g4
  end
  save rf_in rf_blk vsip#branch vsin#branch vsqp#branch vsqn#branch
  ac lin 1 $fr $fr
  let zin   = v(rf_in)/(1 - v(rf_blk)/50)
  let gamma = (zin - 50)/(zin + 50)
  let loss  = -20*log10(mag(gamma))
  let di    = i(vsip) - i(vsin)
  let dq    = i(vsqp) - i(vsqn)
  let gm_i  = 1000*mag(di/v(rf_in))
  let gm_q  = 1000*mag(dq/v(rf_in))
  let split = 20*log10(mag(di/dq))
  let skew  = 180*ph(di/dq)/pi
  let r     = real(zin)
  let x     = imag(zin)
  echo "rf_r{$band}_ohm = $&r"
  echo "rf_x{$band}_ohm = $&x"
  echo "rf_return_loss{$band}_db = $&loss"
  echo "gm_i{$band}_ms = $&gm_i"
  echo "gm_q{$band}_ms = $&gm_q"
  echo "iq_split{$band}_db = $&split"
  echo "iq_skew{$band}_deg = $&skew"
  let worst = (const.worst + loss - abs(const.worst - loss))/2
  destroy all
end
echo "rf_return_loss_db = $&worst"
.endc

.end
