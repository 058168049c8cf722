// -----------------------------------------------------------------------------
// quad_model_tb.sv  Measures the waveform model's I and Q outputs
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module quad_model_tb;
  import irr_pkg::*;

  localparam int  STDERR  = 32'h8000_0002;
  localparam int  PERIODS = 4;
  localparam int  SAMPLES = 400;
  localparam real STEP_NS = 0.5;

  logic       band;
  logic [3:0] var_code;
  logic [3:0] bal_code;
  real        rf_dbm;
  real        lo_dbm;
  real        if_i;
  real        if_q;

  iroise_quad_model dut (
    .band     (band),
    .var_code (var_code),
    .bal_code (bal_code),
    .rf_dbm   (rf_dbm),
    .lo_dbm   (lo_dbm),
    .if_i     (if_i),
    .if_q     (if_q)
  );

  function automatic real real_argument(string name);
    string text;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text) || $sscanf(text, "%f", value) != 1) begin
      $fdisplay(STDERR, "quad_model_tb: error: missing or bad +%s", name);
      $finish_and_return(1);
    end
    return value;
  endfunction

  initial begin : bench
    real         i_samples [], q_samples [];
    irr_status_e status;
    real         amp_i, amp_q, gain_ratio, phase_error_deg, irr_db;
    int          band_arg, var_arg, bal_arg;

    band_arg = $rtoi(real_argument("band"));
    var_arg  = $rtoi(real_argument("var"));
    bal_arg  = $rtoi(real_argument("bal"));
    rf_dbm   = real_argument("rf_dbm");
    lo_dbm   = real_argument("lo_dbm");

    // unknown codes first, then the other band at code 0/0
    band     = 1'bx;
    var_code = 4'bx;
    bal_code = 4'd0;
    #1.25;
    $display("unknown_codes_if_i = %g", if_i);
    band     = !band_arg;
    var_code = 4'd0;
    #5.0;

    // the requested point
    band     = band_arg;
    var_code = var_arg;
    bal_code = bal_arg;
    #4.0;
    i_samples = new[SAMPLES];
    q_samples = new[SAMPLES];
    for (int k = 0; k < SAMPLES; k++) begin
      i_samples[k] = if_i;
      q_samples[k] = if_q;
      #(STEP_NS);
    end

    measure(i_samples, q_samples, PERIODS, 1, status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    if (status != IRR_OK) begin
      $display("status = %s", status_text(status));
    end else begin
      $display("amp_i = %.12g", amp_i);
      $display("amp_q = %.12g", amp_q);
      $display("gain_ratio_db = %.12g", 20.0 * $log10(gain_ratio));
      $display("phase_error_deg = %.12g", phase_error_deg);
      $display("irr_db = %.12g", irr_db);
    end
    $finish(0);
  end

endmodule
