// -----------------------------------------------------------------------------
// iroise_quad_model.sv  Real-number I/Q down-converter for testbenches
// -----------------------------------------------------------------------------
// The LO amplitudes at the I and Q quads and their phase error are
// interpolated biquadratically over the varactor and balun codes from the
// fitted nodes 0, 8 and 15, then pass through the fitted quad law to the IF
// gain and phase. The model is least accurate between the grid nodes in
// code, and most of all at varactor code 7, where the quadratic smooths over
// the binary bank's carry into its top bit: LO-only runs of codes 6, 7, 9
// and 10 at the slow and fast corners put the phase error 0.3 to 1.5 deg
// away from the interpolation, 1.5 deg at code 7 and 5.2 GHz. It also takes
// the LO-power shift measured at mid code as valid for every code, and the
// RF path and IF offsets as independent of code. Compression comes from a
// static cubic, and the IF outputs are never clipped. Both outputs are NaN
// while band or a code is unknown, and beyond the RF level where the cubic
// turns over.
`timescale 1ns/1ps

module iroise_quad_model (
  input  logic       band,
  input  logic [3:0] var_code,
  input  logic [3:0] bal_code,
  input  real        rf_dbm,
  input  real        lo_dbm,
  output real        if_i,
  output real        if_q
);
  import irr_pkg::PI;
  import irr_pkg::is_finite;
  import irr_pkg::not_a_number;
  import iroise_model_pkg::*;

  localparam int  STDERR  = 32'h8000_0002;
  localparam real STEP_NS = 0.5;

  real   params [];
  string corner;

  // operating point, kept until an input moves
  logic       held_band;
  logic [3:0] held_var;
  logic [3:0] held_bal;
  real        held_rf_dbm;
  real        held_lo_dbm;
  real        amplitude_v;
  real        gain_ratio;
  real        phase_err_rad;
  bit         overdriven;

  // ---------------------------------------------------------------------------
  // Error exit
  // ---------------------------------------------------------------------------
  task automatic fail(input string error);
    $fdisplay(STDERR, "iroise_quad_model: error: %s", error);
`ifdef __ICARUS__
    $finish_and_return(1);
`else
    $fatal(1);
`endif
  endtask

  // ---------------------------------------------------------------------------
  // Operating point
  // ---------------------------------------------------------------------------
  task automatic settle(output string error);
    int  index;
    real amp_i, amp_q, phase;

    held_band   = band;
    held_var    = var_code;
    held_bal    = bal_code;
    held_rf_dbm = rf_dbm;
    held_lo_dbm = lo_dbm;
    error       = "";
    if ($isunknown({band, var_code, bal_code})) begin
      amplitude_v = not_a_number();
      return;
    end

    index = band ? BAND_5G2 : BAND_2G4;
    error = drive_error(params, index, var_code, bal_code, lo_dbm);
    if (error != "") return;
    amp_i = lo_drive(params, index, AMP_I, var_code, bal_code, lo_dbm);
    amp_q = lo_drive(params, index, AMP_Q, var_code, bal_code, lo_dbm);
    phase = lo_drive(params, index, PHASE, var_code, bal_code, lo_dbm);

    amplitude_v   = rf_amplitude_v(rf_dbm) * 10.0 ** (cg_i_db(params, index, amp_i, rf_dbm) / 20.0);
    gain_ratio    = 10.0 ** (g_out_db(params, index, amp_i, amp_q) / 20.0);
    phase_err_rad = pe_out_deg(params, index, phase) * PI / 180.0;

    if (!is_finite(compression_db(params, rf_dbm)) && !overdriven)
      $fdisplay(STDERR, "iroise_quad_model: warning: RF %0g dBm is beyond the turnover of the cubic, outputs are NaN",
                rf_dbm);
    overdriven = !is_finite(compression_db(params, rf_dbm));
  endtask

  function automatic bit inputs_moved();
    return band !== held_band || var_code !== held_var || bal_code !== held_bal
        || rf_dbm != held_rf_dbm || lo_dbm != held_lo_dbm;
  endfunction

  // ---------------------------------------------------------------------------
  // Waveforms
  // ---------------------------------------------------------------------------
  initial begin : waveforms
    string path, error;
    real   angle;

    if_i       = 0.0;
    if_q       = 0.0;
    overdriven = 0;
    path       = "";
    if (!$value$plusargs("model_params=%s", path) || path == "")
      error = "missing +model_params=FILE";
    else
      load_params(path, params, corner, error);

    if (error != "") begin
      fail(error);
    end else begin
      settle(error);
      forever begin
        if (inputs_moved()) settle(error);
        if (error != "") begin
          fail(error);
          disable waveforms;
        end
        angle = 2.0 * PI * F_IF_HZ * $realtime * 1.0e-9;
        if_i  = amplitude_v * $cos(angle);
        if_q  = amplitude_v * gain_ratio * $cos(angle - PI / 2.0 - phase_err_rad);
        #(STEP_NS);
      end
    end
  end

endmodule
