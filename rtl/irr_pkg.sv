// -----------------------------------------------------------------------------
// irr_pkg.sv  Image rejection from I and Q records
// -----------------------------------------------------------------------------
package irr_pkg;

  // ---------------------------------------------------------------------------
  // Status and limits
  // ---------------------------------------------------------------------------
  typedef enum int {
    IRR_OK,
    IRR_NO_RECORD,
    IRR_LENGTH_MISMATCH,
    IRR_SHORT,
    IRR_SPARSE,
    IRR_PARTIAL_PERIOD,
    IRR_BAD_STEP,
    IRR_NOT_FINITE,
    IRR_BAD_SENSE,
    IRR_BAD_FREQUENCY,
    IRR_NO_TONE
  } irr_status_e;

  localparam int  MIN_SAMPLES_PER_PERIOD = 16;
  localparam real SPAN_TOLERANCE         = 0.01;
  localparam real STEP_TOLERANCE         = 0.01;
  localparam real PRINT_RESOLUTION       = 1.0e-6;
  localparam real TONE_FLOOR             = 1.0e-9;
  localparam real IRR_LIMIT_DB           = 300.0;
  localparam real PI                     = 3.14159265358979323846;

  function automatic string status_text(irr_status_e status);
    case (status)
      IRR_OK:              return "ok";
      IRR_NO_RECORD:       return "no samples in the record";
      IRR_LENGTH_MISMATCH: return "I and Q records differ in length";
      IRR_SHORT:           return "record shorter than one IF period";
      IRR_SPARSE:          return "fewer than 16 samples per IF period";
      IRR_PARTIAL_PERIOD:  return "record is not a whole number of IF periods";
      IRR_BAD_STEP:        return "time step is not uniform";
      IRR_NOT_FINITE:      return "non-finite value in the record";
      IRR_BAD_SENSE:       return "quadrature sense must be +1 or -1";
      IRR_BAD_FREQUENCY:   return "frequency must be positive, finite and below half the sample rate";
      IRR_NO_TONE:         return "no tone at the IF on I or Q";
      default:             return "unknown status";
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Scalar helpers
  // ---------------------------------------------------------------------------
  function automatic bit is_finite(real value);
    // NaN fails the first test, an infinity the second
    return (value == value) && (value - value == 0.0);
  endfunction

  function automatic real not_a_number();
    return $bitstoreal(64'h7FF8_0000_0000_0000);
  endfunction

  function automatic real wrap_degrees(real angle);
    real wrapped;
    wrapped = angle - 360.0 * $floor(angle / 360.0);
    if (wrapped > 180.0) wrapped = wrapped - 360.0;
    return wrapped;
  endfunction

  // Written as (1+g)^2 - 4g sin^2(p/2) over (1-g)^2 + 4g sin^2(p/2) to keep
  // the small denominator accurate near a perfect match. A zero numerator or
  // denominator is reported at the limit rather than as an infinity.
  function automatic real image_rejection_db(real gain_ratio, real phase_error_deg);
    real half_sine, wanted, image, ratio_db;
    half_sine = $sin(phase_error_deg * PI / 360.0);
    half_sine = half_sine * half_sine;
    wanted    = (1.0 + gain_ratio) ** 2 - 4.0 * gain_ratio * half_sine;
    image     = (1.0 - gain_ratio) ** 2 + 4.0 * gain_ratio * half_sine;
    if (image <= 0.0) return IRR_LIMIT_DB;
    if (wanted <= 0.0) return -IRR_LIMIT_DB;
    ratio_db = 10.0 * $log10(wanted / image);
    if (ratio_db > IRR_LIMIT_DB) return IRR_LIMIT_DB;
    if (ratio_db < -IRR_LIMIT_DB) return -IRR_LIMIT_DB;
    return ratio_db;
  endfunction

  // ---------------------------------------------------------------------------
  // Record window
  // ---------------------------------------------------------------------------
  // Finds the whole number of IF periods in a uniformly sampled time axis and
  // the number of leading samples that span exactly those periods. The step
  // allowance includes the rounding of times printed to seven digits.
  task automatic record_window(input  real         time_s[],
                               input  real         fif,
                               output irr_status_e status,
                               output int          periods,
                               output int          count);
    int  samples;
    real step, span, cycles, delta, allowance;

    periods = 0;
    count   = 0;
    samples = time_s.size();

    if (!is_finite(fif) || fif <= 0.0) begin
      status = IRR_BAD_FREQUENCY;
      return;
    end
    if (samples == 0) begin
      status = IRR_NO_RECORD;
      return;
    end
    foreach (time_s[k])
      if (!is_finite(time_s[k])) begin
        status = IRR_NOT_FINITE;
        return;
      end
    if (samples < 2) begin
      status = IRR_SHORT;
      return;
    end

    // uniform step
    step = (time_s[samples - 1] - time_s[0]) / (samples - 1);
    for (int k = 1; k < samples; k++) begin
      delta     = time_s[k] - time_s[k - 1];
      allowance = STEP_TOLERANCE * step
                + PRINT_RESOLUTION * (time_s[k] < 0.0 ? -time_s[k] : time_s[k]);
      if (delta <= 0.0 || delta - step > allowance || step - delta > allowance) begin
        status = IRR_BAD_STEP;
        return;
      end
    end

    // whole periods
    span   = time_s[samples - 1] - time_s[0] + step;
    cycles = span * fif;
    if (cycles < 1.0 - SPAN_TOLERANCE) begin
      status = IRR_SHORT;
      return;
    end
    // The 1e-9 keeps a span of exactly 1% (101 samples at 100 a period)
    // from failing on rounding.
    periods = $rtoi(cycles + 0.5);
    if (cycles - periods > (SPAN_TOLERANCE + 1.0e-9) * periods
        || periods - cycles > (SPAN_TOLERANCE + 1.0e-9) * periods) begin
      periods = 0;
      status  = IRR_PARTIAL_PERIOD;
      return;
    end

    count = $rtoi(periods / (fif * step) + 0.5);
    if (count > samples) count = samples;
    if (count < MIN_SAMPLES_PER_PERIOD * periods) begin
      status = IRR_SPARSE;
      return;
    end
    status = IRR_OK;
  endtask

  // ---------------------------------------------------------------------------
  // Single-bin DFT
  // ---------------------------------------------------------------------------
  // Fits x[k] = amplitude * cos(2 pi cycles k / n + phase) over all n samples.
  // The caller checks the record first.
  task automatic tone_fit(input  real x[],
                          input  int  cycles,
                          output real amplitude,
                          output real phase_deg);
    int  samples;
    real step_rad, in_phase, quadrature;

    samples    = x.size();
    step_rad   = 2.0 * PI * cycles / samples;
    in_phase   = 0.0;
    quadrature = 0.0;
    for (int k = 0; k < samples; k++) begin
      in_phase   = in_phase   + x[k] * $cos(step_rad * k);
      quadrature = quadrature + x[k] * $sin(step_rad * k);
    end
    in_phase   = 2.0 * in_phase   / samples;
    quadrature = 2.0 * quadrature / samples;

    amplitude = $sqrt(in_phase * in_phase + quadrature * quadrature);
    phase_deg = $atan2(-quadrature, in_phase) * 180.0 / PI;
  endtask

  // ---------------------------------------------------------------------------
  // I/Q measurement
  // ---------------------------------------------------------------------------
  // i_samples and q_samples hold exactly `periods` IF periods, uniform in time.
  // sense is +1 when Q should lag I by 90 degrees and -1 when it should lead.
  // The phase error is positive when I and Q sit more than 90 degrees apart
  // in the expected direction.
  task automatic measure(input  real         i_samples[],
                         input  real         q_samples[],
                         input  int          periods,
                         input  int          sense,
                         output irr_status_e status,
                         output real         amp_i,
                         output real         amp_q,
                         output real         gain_ratio,
                         output real         phase_error_deg,
                         output real         irr_db);
    int  samples;
    real fit_i, fit_q, phase_i, phase_q, peak_i, peak_q;

    amp_i           = not_a_number();
    amp_q           = not_a_number();
    gain_ratio      = not_a_number();
    phase_error_deg = not_a_number();
    irr_db          = not_a_number();
    samples         = i_samples.size();

    // record checks
    if (sense != 1 && sense != -1) begin
      status = IRR_BAD_SENSE;
      return;
    end
    if (samples == 0 || q_samples.size() == 0) begin
      status = IRR_NO_RECORD;
      return;
    end
    if (q_samples.size() != samples) begin
      status = IRR_LENGTH_MISMATCH;
      return;
    end
    if (periods < 1) begin
      status = IRR_SHORT;
      return;
    end
    if (samples < MIN_SAMPLES_PER_PERIOD * periods) begin
      status = IRR_SPARSE;
      return;
    end
    peak_i = 0.0;
    peak_q = 0.0;
    for (int k = 0; k < samples; k++) begin
      if (!is_finite(i_samples[k]) || !is_finite(q_samples[k])) begin
        status = IRR_NOT_FINITE;
        return;
      end
      if (i_samples[k] > peak_i) peak_i = i_samples[k];
      if (-i_samples[k] > peak_i) peak_i = -i_samples[k];
      if (q_samples[k] > peak_q) peak_q = q_samples[k];
      if (-q_samples[k] > peak_q) peak_q = -q_samples[k];
    end

    // fit both channels
    tone_fit(i_samples, periods, fit_i, phase_i);
    tone_fit(q_samples, periods, fit_q, phase_q);

    // A DC-only or silent channel leaves rounding noise in the bin, which
    // would give a meaningless ratio and phase.
    if (fit_i <= TONE_FLOOR * peak_i || fit_q <= TONE_FLOOR * peak_q) begin
      status = IRR_NO_TONE;
      return;
    end

    amp_i           = fit_i;
    amp_q           = fit_q;
    gain_ratio      = fit_q / fit_i;
    phase_error_deg = wrap_degrees(sense * (phase_i - phase_q) - 90.0);
    irr_db          = image_rejection_db(gain_ratio, phase_error_deg);
    status          = IRR_OK;
  endtask

  // ---------------------------------------------------------------------------
  // Reference tone
  // ---------------------------------------------------------------------------
  // Least-squares fit of cosine, sine and offset at cycles_per_sample, which
  // need not give whole cycles over the record. It equals the single-bin DFT
  // when the cycles are whole.
  task automatic tone_amplitude(input  real         x[],
                                input  real         cycles_per_sample,
                                output irr_status_e status,
                                output real         amplitude);
    int  samples;
    real step_rad, c, s;
    real scc, sss, scs, sc, ss, n, xc, xs, xo;
    real det, det_c, det_s, a_cos, a_sin;

    amplitude = not_a_number();
    samples   = x.size();
    if (samples == 0) begin
      status = IRR_NO_RECORD;
      return;
    end
    if (!is_finite(cycles_per_sample) || cycles_per_sample <= 0.0
        || cycles_per_sample >= 0.5) begin
      status = IRR_BAD_FREQUENCY;
      return;
    end
    if (cycles_per_sample * samples < 1.0) begin
      status = IRR_SHORT;
      return;
    end
    foreach (x[k])
      if (!is_finite(x[k])) begin
        status = IRR_NOT_FINITE;
        return;
      end

    // normal equations
    step_rad = 2.0 * PI * cycles_per_sample;
    scc = 0.0; sss = 0.0; scs = 0.0; sc = 0.0; ss = 0.0;
    xc  = 0.0; xs  = 0.0; xo  = 0.0;
    n   = samples;
    for (int k = 0; k < samples; k++) begin
      c   = $cos(step_rad * k);
      s   = $sin(step_rad * k);
      scc = scc + c * c;
      sss = sss + s * s;
      scs = scs + c * s;
      sc  = sc + c;
      ss  = ss + s;
      xc  = xc + x[k] * c;
      xs  = xs + x[k] * s;
      xo  = xo + x[k];
    end

    // Cramer's rule on the 3x3 system
    det   = scc * (sss * n - ss * ss) - scs * (scs * n - ss * sc) + sc * (scs * ss - sss * sc);
    det_c = xc  * (sss * n - ss * ss) - scs * (xs  * n - ss * xo) + sc * (xs  * ss - sss * xo);
    det_s = scc * (xs  * n - ss * xo) - xc  * (scs * n - ss * sc) + sc * (scs * xo - xs  * sc);
    if (!is_finite(det) || det <= 1.0e-9 * scc * sss * n) begin
      status = IRR_BAD_FREQUENCY;
      return;
    end
    a_cos     = det_c / det;
    a_sin     = det_s / det;
    amplitude = $sqrt(a_cos * a_cos + a_sin * a_sin);
    status    = IRR_OK;
  endtask

endpackage
