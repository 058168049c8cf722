Iroise-Quad port bench: LO and RF input impedance and return loss
* ------------------------------------------------------------------------------
* ports.sp  LO and RF input impedance at varactor codes 0, 8 and 15
* ------------------------------------------------------------------------------
* Whole macro, every drawn cell from its extraction. Small-signal AC
* at the operating point with the LO off: an AC current is fed into one pin
* while the other sits on its 50 ohm source, and the current taken by the
* pin's own source path (v(blk)/50) is subtracted, so the impedance is the
* macro's alone.
.param lo_dbm    = 0
.param rf_dbm    = -40
.param f_lo      = 2.4e9
.param band      = 0
.param var_code  = 8
.param bal_code  = 8
.param tsel_code = 0
.param ac_lo     = 0
.param ac_rf     = 0
.include benches/supplies.inc
.include benches/macro.inc

ilo_ac  0  lo_in  dc 0 ac {ac_lo}
irf_ac  0  rf_in  dc 0 ac {ac_rf}

.control
* ------------------------------------------------------------------------------
* Codes 0, 8 and 15, LO pin then RF pin, both bands
* ------------------------------------------------------------------------------
foreach code 0 8 15
  alterparam var_code = $code
  foreach port 0 1
    if $port = 0
      set name = lo
      alterparam ac_lo = 1
      alterparam ac_rf = 0
    else
      set name = rf
      alterparam ac_lo = 0
      alterparam ac_rf = 1
    end
    foreach fr 2.4e9 5.2e9
      set band = _5g2
      if $fr = 2.4e9
        set band = _2g4
      end
      reset
      save lo_in lo_blk rf_in rf_blk
      ac lin 1 $fr $fr
      if $port = 0
        let zin = v(lo_in)/(1 - v(lo_blk)/50)
      else
        let zin = v(rf_in)/(1 - v(rf_blk)/50)
      end
      let gamma = (zin - 50)/(zin + 50)
      let loss = -20*log10(mag(gamma))
      let r = real(zin)
      let x = imag(zin)
      echo "{$name}_r{$band}_code{$code}_ohm = $&r"
      echo "{$name}_x{$band}_code{$code}_ohm = $&x"
      echo "{$name}_return_loss{$band}_code{$code}_db = $&loss"
      if $port = 1
        echo "rf_return_loss_db = $&loss"
      end
      destroy all
    end
  end
end
.endc
.end
