// -----------------------------------------------------------------------------
// irr_pkg_tb.sv  Self-checking testbench for irr_pkg
// -----------------------------------------------------------------------------
module irr_pkg_tb;
  import irr_pkg::*;

  int passed = 0;
  int failed = 0;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  task automatic check(input string name, input bit condition, input string detail = "");
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s %s", name, detail);
    end
  endtask

  task automatic check_close(input string name, input real got, input real expected,
                             input real tolerance);
    real error;
    error = got - expected;
    if (error < 0.0) error = -error;
    check(name, is_finite(got) && error <= tolerance,
          $sformatf("got %.9g, expected %.9g +- %g", got, expected, tolerance));
  endtask

  task automatic check_status(input string name, input irr_status_e got,
                              input irr_status_e expected);
    check(name, got == expected, $sformatf("got %s, expected %s", got.name(), expected.name()));
  endtask

  // Plain form of the image-rejection formula, to compare with the package
  function automatic real reference_irr_db(real gain_ratio, real phase_error_deg);
    real cosine;
    cosine = $cos(phase_error_deg * PI / 180.0);
    return 10.0 * $log10((1.0 + 2.0 * gain_ratio * cosine + gain_ratio ** 2)
                         / (1.0 - 2.0 * gain_ratio * cosine + gain_ratio ** 2));
  endfunction

  // ---------------------------------------------------------------------------
  // Synthetic records
  // ---------------------------------------------------------------------------
  // Q sits sense * (90 + phase error) degrees behind I, with an offset and a
  // third harmonic on both channels that the fit must reject.
  task automatic make_iq(input  int  periods,
                         input  int  per_period,
                         input  real gain_ratio,
                         input  real phase_error_deg,
                         input  int  sense,
                         output real i_samples [],
                         output real q_samples []);
    real angle, phase_q;
    i_samples = new[periods * per_period];
    q_samples = new[periods * per_period];
    phase_q   = 0.4 - sense * (90.0 + phase_error_deg) * PI / 180.0;
    foreach (i_samples[k]) begin
      angle        = 2.0 * PI * k / per_period;
      i_samples[k] = 0.05 + 0.3 * $cos(angle + 0.4) + 0.01 * $cos(3.0 * angle);
      q_samples[k] = -0.02 + 0.3 * gain_ratio * $cos(angle + phase_q)
                   + 0.004 * $sin(3.0 * angle);
    end
  endtask

  task automatic make_time(input  int  samples,
                           input  real step,
                           input  real start,
                           output real time_s []);
    time_s = new[samples];
    foreach (time_s[k]) time_s[k] = start + k * step;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  task automatic test_formula;
    check_close("formula 2 deg", image_rejection_db(1.0, 2.0), 35.2, 0.05);
    check_close("formula -2 deg", image_rejection_db(1.0, -2.0), 35.2, 0.05);
    check_close("formula 1.2, 3 deg", image_rejection_db(1.2, 3.0),
                reference_irr_db(1.2, 3.0), 1.0e-9);
    check_close("formula 0.8, -5 deg", image_rejection_db(0.8, -5.0),
                reference_irr_db(0.8, -5.0), 1.0e-9);
    check_close("formula 3.6 deg", image_rejection_db(1.0, 3.6), 30.0, 0.1);
    check_close("formula 0.55 dB", image_rejection_db(10.0 ** (0.55 / 20.0), 0.0), 30.0, 0.1);
    check_close("formula 12 deg, 1.5 dB", image_rejection_db(10.0 ** (1.5 / 20.0), 12.0),
                17.3, 0.05);
    check_close("formula swapped", image_rejection_db(1.0, 178.0), -35.2, 0.05);
    check_close("formula perfect", image_rejection_db(1.0, 0.0), IRR_LIMIT_DB, 0.0);
    check_close("formula perfect swap", image_rejection_db(1.0, 180.0), -IRR_LIMIT_DB, 0.0);

    check_close("wrap 190", wrap_degrees(190.0), -170.0, 1.0e-12);
    check_close("wrap -180", wrap_degrees(-180.0), 180.0, 1.0e-12);
    check_close("wrap -183", wrap_degrees(-183.0), 177.0, 1.0e-12);
    check("finite 1.0", is_finite(1.0));
    check("finite nan", !is_finite(not_a_number()));
    check("finite inf", !is_finite($bitstoreal(64'h7FF0_0000_0000_0000)));
    check("finite -inf", !is_finite($bitstoreal(64'hFFF0_0000_0000_0000)));
  endtask

  task automatic test_measure;
    real         i_samples [], q_samples [];
    irr_status_e status;
    real         amp_i, amp_q, gain_ratio, phase_error_deg, irr_db;

    // known imbalances, both signs
    make_iq(1, 64, 1.2, 3.0, 1, i_samples, q_samples);
    measure(i_samples, q_samples, 1, 1, status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    check_status("1.2, 3 deg status", status, IRR_OK);
    check_close("1.2, 3 deg amp_i", amp_i, 0.3, 1.0e-12);
    check_close("1.2, 3 deg amp_q", amp_q, 0.36, 1.0e-12);
    check_close("1.2, 3 deg ratio", gain_ratio, 1.2, 1.0e-12);
    check_close("1.2, 3 deg phase", phase_error_deg, 3.0, 1.0e-9);
    check_close("1.2, 3 deg irr", irr_db, reference_irr_db(1.2, 3.0), 1.0e-9);

    make_iq(3, 48, 0.8, -5.0, 1, i_samples, q_samples);
    measure(i_samples, q_samples, 3, 1, status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    check_status("0.8, -5 deg status", status, IRR_OK);
    check_close("0.8, -5 deg ratio", gain_ratio, 0.8, 1.0e-12);
    check_close("0.8, -5 deg phase", phase_error_deg, -5.0, 1.0e-9);
    check_close("0.8, -5 deg irr", irr_db, reference_irr_db(0.8, -5.0), 1.0e-9);

    // I and Q swapped
    measure(q_samples, i_samples, 3, 1, status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    check_status("swapped status", status, IRR_OK);
    check_close("swapped ratio", gain_ratio, 1.25, 1.0e-12);
    check_close("swapped phase", phase_error_deg, -175.0, 1.0e-9);
    check_close("swapped irr", irr_db, -reference_irr_db(0.8, -5.0), 1.0e-9);

    // 5.2 GHz band sense, Q leading I
    make_iq(2, 32, 1.0, 2.0, -1, i_samples, q_samples);
    measure(i_samples, q_samples, 2, -1, status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    check_status("band 5.2 status", status, IRR_OK);
    check_close("band 5.2 phase", phase_error_deg, 2.0, 1.0e-9);
    check_close("band 5.2 irr", irr_db, 35.2, 0.05);
    measure(q_samples, i_samples, 2, -1, status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    check_close("band 5.2 swapped irr", irr_db, -35.2, 0.05);
    measure(i_samples, q_samples, 2, 1, status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    check_close("band 5.2 wrong sense irr", irr_db, -35.2, 0.05);

    // least dense record
    make_iq(1, 16, 1.1, 4.0, 1, i_samples, q_samples);
    measure(i_samples, q_samples, 1, 1, status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    check_status("16 samples status", status, IRR_OK);
    check_close("16 samples phase", phase_error_deg, 4.0, 1.0e-9);
  endtask

  task automatic test_measure_errors;
    real         i_samples [], q_samples [], empty [];
    irr_status_e status;
    real         amp_i, amp_q, gain_ratio, phase_error_deg, irr_db;

    make_iq(1, 64, 1.2, 3.0, 1, i_samples, q_samples);
    measure(empty, empty, 1, 1, status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    check_status("empty", status, IRR_NO_RECORD);
    check("empty gives no number", !is_finite(irr_db) && !is_finite(gain_ratio));
    measure(i_samples, empty, 1, 1, status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    check_status("no Q", status, IRR_NO_RECORD);
    measure(i_samples, q_samples, 1, 0, status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    check_status("sense 0", status, IRR_BAD_SENSE);
    measure(i_samples, q_samples, 0, 1, status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    check_status("no period", status, IRR_SHORT);
    measure(i_samples, q_samples, 5, 1, status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    check_status("sparse", status, IRR_SPARSE);

    q_samples = new[63](q_samples);
    measure(i_samples, q_samples, 1, 1, status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    check_status("length mismatch", status, IRR_LENGTH_MISMATCH);

    make_iq(1, 64, 1.2, 3.0, 1, i_samples, q_samples);
    i_samples[10] = not_a_number();
    measure(i_samples, q_samples, 1, 1, status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    check_status("nan", status, IRR_NOT_FINITE);
    check("nan gives no number", !is_finite(irr_db) && !is_finite(phase_error_deg));

    make_iq(1, 64, 1.2, 3.0, 1, i_samples, q_samples);
    q_samples[63] = $bitstoreal(64'hFFF0_0000_0000_0000);
    measure(i_samples, q_samples, 1, 1, status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    check_status("inf", status, IRR_NOT_FINITE);

    make_iq(1, 64, 1.2, 3.0, 1, i_samples, q_samples);
    foreach (q_samples[k]) q_samples[k] = 0.4;
    measure(i_samples, q_samples, 1, 1, status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    check_status("flat Q", status, IRR_NO_TONE);
    check("flat Q gives no number", !is_finite(irr_db) && !is_finite(amp_q));
    foreach (q_samples[k]) q_samples[k] = 0.0;
    measure(i_samples, q_samples, 1, 1, status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    check_status("silent Q", status, IRR_NO_TONE);
  endtask

  task automatic test_window;
    real         time_s [], empty [];
    irr_status_e status;
    int          periods, count;

    // wrdata layout, closing sample included
    make_time(101, 0.5e-9, 0.0, time_s);
    record_window(time_s, 20.0e6, status, periods, count);
    check_status("window one period", status, IRR_OK);
    check("window one period fit", periods == 1 && count == 100,
          $sformatf("periods %0d, count %0d", periods, count));

    make_time(193, 50.0e-9 / 64, 1.2e-6, time_s);
    record_window(time_s, 20.0e6, status, periods, count);
    check_status("window three periods", status, IRR_OK);
    check("window three periods fit", periods == 3 && count == 192,
          $sformatf("periods %0d, count %0d", periods, count));

    make_time(100, 0.5e-9, 0.0, time_s);
    record_window(time_s, 20.0e6, status, periods, count);
    check("window exact", status == IRR_OK && periods == 1 && count == 100);

    make_time(150, 0.5e-9, 0.0, time_s);
    record_window(time_s, 20.0e6, status, periods, count);
    check_status("window 1.5 periods", status, IRR_PARTIAL_PERIOD);
    make_time(50, 0.5e-9, 0.0, time_s);
    record_window(time_s, 20.0e6, status, periods, count);
    check_status("window half period", status, IRR_SHORT);
    make_time(1, 0.5e-9, 0.0, time_s);
    record_window(time_s, 20.0e6, status, periods, count);
    check_status("window one sample", status, IRR_SHORT);
    record_window(empty, 20.0e6, status, periods, count);
    check_status("window empty", status, IRR_NO_RECORD);
    make_time(15, 50.0e-9 / 15, 0.0, time_s);
    record_window(time_s, 20.0e6, status, periods, count);
    check_status("window 15 samples", status, IRR_SPARSE);
    make_time(16, 50.0e-9 / 16, 0.0, time_s);
    record_window(time_s, 20.0e6, status, periods, count);
    check("window 16 samples", status == IRR_OK && count == 16);

    make_time(101, 0.5e-9, 0.0, time_s);
    time_s[40] = time_s[40] + 0.05e-9;
    record_window(time_s, 20.0e6, status, periods, count);
    check_status("window uneven step", status, IRR_BAD_STEP);
    make_time(101, -0.5e-9, 0.0, time_s);
    record_window(time_s, 20.0e6, status, periods, count);
    check_status("window time reversed", status, IRR_BAD_STEP);
    make_time(101, 0.5e-9, 0.0, time_s);
    time_s[7] = not_a_number();
    record_window(time_s, 20.0e6, status, periods, count);
    check_status("window nan time", status, IRR_NOT_FINITE);
    make_time(101, 0.5e-9, 0.0, time_s);
    record_window(time_s, 0.0, status, periods, count);
    check_status("window zero fif", status, IRR_BAD_FREQUENCY);
  endtask

  task automatic test_reference;
    real         x [], empty [];
    irr_status_e status;
    real         amplitude;

    // 2.437 GHz on 40 ps steps does not close on whole cycles
    x = new[1250];
    foreach (x[k]) x[k] = 0.86 + 0.0125 * $sin(2.0 * PI * 0.09748 * k + 0.3);
    tone_amplitude(x, 0.09748, status, amplitude);
    check_status("reference status", status, IRR_OK);
    check_close("reference amplitude", amplitude, 0.0125, 1.0e-10);

    tone_amplitude(x, 0.5, status, amplitude);
    check_status("reference at Nyquist", status, IRR_BAD_FREQUENCY);
    check("reference error gives no number", !is_finite(amplitude));
    tone_amplitude(x, 0.0002, status, amplitude);
    check_status("reference under a cycle", status, IRR_SHORT);
    tone_amplitude(empty, 0.1, status, amplitude);
    check_status("reference empty", status, IRR_NO_RECORD);
    x[3] = not_a_number();
    tone_amplitude(x, 0.09748, status, amplitude);
    check_status("reference nan", status, IRR_NOT_FINITE);
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  initial begin
    test_formula;
    test_measure;
    test_measure_errors;
    test_window;
    test_reference;
    $display("irr_pkg_tb: %0d passed, %0d failed", passed, failed);
`ifdef __ICARUS__
    $finish_and_return(failed != 0);
`else
    if (failed != 0) $fatal(1);
    $finish;
`endif
  end

endmodule
