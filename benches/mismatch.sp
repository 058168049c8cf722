Iroise-Quad mismatch bench: LO path, RF stage and quads, one sample a run
* ------------------------------------------------------------------------------
* mismatch.sp  Image rejection before and after production trim
* ------------------------------------------------------------------------------
* Every drawn cell (lo_core, micromixer, if_amp, bias, level_shifter and
* test_bus) is simulated from its extraction.
* signoff's header loads the kit's mismatch libraries for MOS (lv and hv),
* resistors, capacitors and HBTs, so every kit device of the bench carries
* mismatch: the varactors, baluns, balun DAC and quads of lo_core, the
* micromixer, the bias cell and the trim level shifters, and the bench's own
* IF-amplifier input loads. The inductors are the project's lumped model and
* carry none.
*
* Each band is recorded at the mid code, which the yield rows judge, and then
* trimmed as the test program would: tools/trim_pick.py measures the record,
* picks both codes from the slow-corner step table and writes them to a raw
* file, which is loaded and applied with alterparam. The sample keeps its
* mismatch across reset. A second pick from the first trimmed record may ask
* for one more record.

.param lo_dbm    = 0
.param rf_dbm    = -40
.param f_lo      = 2.4e9
.param band      = 0
.param var_code  = 8
.param bal_code  = 8
.param tsel_code = 0
.include benches/supplies.inc
.include benches/front.inc

.save v(vdd) v(va0) v(va1) v(va2) v(va3) v(g0) v(g1) v(g2) v(g3)

* Trapezoidal integration, because at 80 points a LO period Gear still moved
* the 5.2 GHz phase error by 0.12 deg when the step was halved. KLU needs
* gmin stepping in steps of 3: with the default 10 it lost the operating
* point at slow once.
.options method=trap klu gminfactor=3

.control
set wr_singlescale
set wr_vecnames

* The 15 ns settle must stay, because with mismatch the IF offset drifts and
* a 5 ns settle moved the phase error by up to 0.6 deg.
set t_open = 15n
set t_stop = 65n
set table = $ROOT/benches/trim_steps.slow.txt
set picker = $ROOT/tools/trim_pick.py

foreach f_lo 2.4e9 5.2e9
  alterparam f_lo = $f_lo
  if $f_lo < 3e9
    set band = _2g4
    set t_max = 10p
  else
    set band = _5g2
    set t_max = 3.333p
  end

  * record at the mid code
  set var = 8
  set bal = 8
  set record = 0
  set refine = 1
  while $refine > 0
    alterparam var_code = $var
    alterparam bal_code = $bal
    reset
    tran 20p $t_stop $t_open $t_max

    * code pins at the end of the record
    let last = length(time) - 1
    foreach pin vdd va0 va1 va2 va3 g0 g1 g2 g3
      let level = v($pin)[last]
      echo "$pin $&level" >> pins{$band}_{$record}.txt
    end

    let vi = v(ifp_i) - v(ifn_i)
    let vq = v(ifp_q) - v(ifn_q)
    let vr = v(rf_in)
    linearize vi vq vr
    if $record = 0
      wrdata rec{$band}.txt vi vq vr
    else
      wrdata rec{$band}_{$record}.txt vi vq vr
    end
    destroy all

    * first pick from the mid code, one refinement from the first trim
    if $record = 0
      shell python3 $picker --table $table --band $band --temp $temp --at $var $bal --out pick{$band}_0 rec{$band}.txt
      load pick{$band}_0.raw
      set refine = 1
      set var = "$&var_code"
      set bal = "$&bal_code"
      destroy all
    end
    if $record = 1
      shell python3 $picker --table $table --band $band --temp $temp --at $var $bal --out pick{$band}_1 rec{$band}_1.txt
      load pick{$band}_1.raw
      set refine = "$&refine"
      set var = "$&var_code"
      set bal = "$&bal_code"
      destroy all
    end
    if $record = 2
      set refine = 0
    end
    let record_next = $record + 1
    set record = "$&record_next"
  end
end
.endc
.end
