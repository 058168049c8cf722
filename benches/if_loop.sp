Iroise-Quad IF amplifier loop bench: differential and common-mode loop gain
* ------------------------------------------------------------------------------
* if_loop.sp  IF amplifier loop gain, phase margin and gain
* ------------------------------------------------------------------------------
* if_amp is simulated from its extraction.
* Each loop is broken between an output and its fb pin by Tian's probe, a
* zero-volt source and a current source at the output, so every node keeps
* its loading. One AC run injects voltage and one current, and the two give
* the loop gain (Middlebrook's combination). The same pins carry the
* common-mode sense, so the probe pair in phase opens the common-mode loop
* and in antiphase the differential one.
.param swap   = 0
.param inj_ph = 180
.param v_inj  = 0
.param i_inj  = 0
.param i_sig  = 0

vdd   vdd   0       {vdd}
vsup  vdd   vdd_amp 0

* ------------------------------------------------------------------------------
* Bias and control
* ------------------------------------------------------------------------------
bibias 0     ibias  i = {20u/300.15}*(temper+273.15)
vvcm   vcm   0      1.35
vswap  swap  0      {swap*vdd}
vswapb swapb 0      {vdd - swap*vdd}

* ------------------------------------------------------------------------------
* Quad collector loads and IF signal
* ------------------------------------------------------------------------------
rqp   vdd   inp     1.1k
rqn   vdd   inn     1.1k
cqp   inp   0       0.3p
cqn   inn   0       0.3p
isp   inp   0       dc 0 ac {i_sig}
isn   inn   0       dc 0 ac {i_sig} 180

* ------------------------------------------------------------------------------
* Amplifier, output load and loop break
* ------------------------------------------------------------------------------
xamp  inp inn outp outn fbp fbn swap swapb ibias vcm vdd_amp 0 if_amp

rload outp  outn    2k
clp   outp  0       1p
cln   outn  0       1p

vprbp fbp   outp    dc 0 ac {v_inj}
vprbn fbn   outn    dc 0 ac {v_inj} {inj_ph}
iinjp 0     outp    dc 0 ac {i_inj}
iinjn 0     outn    dc 0 ac {i_inj} {inj_ph}

.control
* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let vcm_out = (v(outp) + v(outn))/2
let vdm_out = (v(outp) - v(outn))*1000
let idd = i(vsup)*1000
let vcm_sum = (v(xamp.xp) + v(xamp.xn))/2
let vcm_stage1 = (v(xamp.s1p) + v(xamp.s1n))/2
echo "vcm_out_v = $&vcm_out"
echo "vos_out_mv = $&vdm_out"
echo "idd_ma = $&idd"
echo "vcm_sum_v = $&vcm_sum"
echo "vcm_stage1_v = $&vcm_stage1"
destroy all

* ------------------------------------------------------------------------------
* Loop gain, both switch states
* ------------------------------------------------------------------------------
* Unity crossing by a scan from low frequency, interpolated in log frequency.
* A loop that never reaches unity gain, or that starts with positive feedback,
* is given 0 degrees.
foreach sw 0 1
  foreach cm 0 1
    set mode = dm
    alterparam swap = $sw
    alterparam inj_ph = 180
    if $cm = 1
      set mode = cm
      alterparam inj_ph = 0
    end

    * voltage injection, then current injection
    alterparam v_inj = 1
    alterparam i_inj = 0
    reset
    ac dec 40 1k 10g
    set vplot = $curplot
    alterparam v_inj = 0
    alterparam i_inj = 1
    reset
    ac dec 40 1k 10g
    set iplot = $curplot
    let sign = 1
    if $cm = 0
      let sign = -1
    end
    let v_out = {$vplot}.v(outp) + sign*{$vplot}.v(outn)
    let v_fb  = {$vplot}.v(fbp) + sign*{$vplot}.v(fbn)
    let i_fb  = -({$iplot}.i(vprbp) + sign*{$iplot}.i(vprbn))
    let i_out = i_fb - 2
    let t_v = -v_out/v_fb
    let t_i = -i_out/i_fb
    let loop = (t_v*t_i - 1)/(t_v + t_i + 2)
    let freq = real({$iplot}.frequency)
    let gain = real(db(loop))
    let phase = real(cph(loop))*180/pi
    let npt = length(gain)
    let k = 0
    while gain[k] ge 0
      let k = k + 1
      if k ge npt - 1
        break
      end
    end
    let gain_dc = gain[0]
    let k20 = 0
    while freq[k20] lt 20e6
      let k20 = k20 + 1
    end
    let t20 = (log10(20e6) - log10(freq[k20-1]))/(log10(freq[k20]) - log10(freq[k20-1]))
    let gain_20m = gain[k20-1] + t20*(gain[k20] - gain[k20-1])
    let dc_sign = real(loop[0])
    if k = 0
      let pm = 0
      let ugf = 0
    else
      let t = gain[k-1]/(gain[k-1] - gain[k])
      let lf = log10(freq[k-1]) + t*(log10(freq[k]) - log10(freq[k-1]))
      let ugf = 10^lf/1e6
      let pm = 180 + phase[k-1] + t*(phase[k] - phase[k-1])
    end
    * positive feedback at low frequency has no margin, whatever the phase reads
    if dc_sign le 0
      let pm = 0
    end
    echo "pm_deg = $&pm"
    echo "ugf_{$mode}_swap{$sw}_mhz = $&ugf"
    echo "gain_dc_{$mode}_swap{$sw}_db = $&gain_dc"
    echo "loop_20m_{$mode}_swap{$sw}_db = $&gain_20m"
    destroy all
  end
end

* ------------------------------------------------------------------------------
* Closed-loop gain, pins to outputs
* ------------------------------------------------------------------------------
alterparam v_inj = 0
alterparam i_inj = 0
alterparam i_sig = 10u
foreach sw 0 1
  set state = straight
  if $sw = 1
    set state = crossed
  end
  alterparam swap = $sw
  reset
  ac lin 1 20e6 20e6
  let acl = (v(outp) - v(outn))/(v(inp) - v(inn))
  let gain_cl = real(db(acl))
  let sign_cl = real(acl)/abs(real(acl))
  if $sw = 0
    echo "cl_gain_20m_db = $&gain_cl"
  else
    echo "cl_gain_20m_crossed_db = $&gain_cl"
  end
  echo "cl_sign_{$state} = $&sign_cl"
  destroy all
end
.endc

.end
