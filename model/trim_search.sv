// -----------------------------------------------------------------------------
// trim_search.sv  Trim codes, rejection map and sweep from the model
// -----------------------------------------------------------------------------
module trim_search;
  import irr_pkg::is_finite;
  import iroise_model_pkg::*;

  localparam int    STDERR    = 32'h8000_0002;
  localparam real   CG_RF_DBM = -40.0;
  localparam string USAGE     = "usage: vvp trim_search.vvp +model_params=FILE [+map=FILE] [+sweep=FILE] [+lo_curve=FILE]";

  real   params [];
  string corner;

  // search results per band
  int  chosen_var [BANDS];
  int  chosen_bal [BANDS];
  real bandwidth_low [BANDS];
  real bandwidth_high [BANDS];

  // figures per band
  real model_irr_db [BANDS];
  real model_irr_lo_m3_db [BANDS];
  real model_irr_lo_p3_db [BANDS];
  real model_irr_mid_db [BANDS];
  real model_cg_db [BANDS];
  real model_phase_err_deg [BANDS];
  real model_gain_ratio_db [BANDS];

  // ---------------------------------------------------------------------------
  // Figures at given codes
  // ---------------------------------------------------------------------------
  task automatic outputs_at(input  int  band,
                            input  real var_code,
                            input  real bal_code,
                            input  real lo_dbm,
                            output real irr_db,
                            output real phase_err_deg,
                            output real gain_ratio_db,
                            output real conversion_db);
    real amp_i, amp_q, phase;
    amp_i         = lo_drive(params, band, AMP_I, var_code, bal_code, lo_dbm);
    amp_q         = lo_drive(params, band, AMP_Q, var_code, bal_code, lo_dbm);
    phase         = lo_drive(params, band, PHASE, var_code, bal_code, lo_dbm);
    irr_db        = irr_out_db(params, band, amp_i, amp_q, phase);
    phase_err_deg = pe_out_deg(params, band, phase);
    gain_ratio_db = g_out_db(params, band, amp_i, amp_q);
    conversion_db = cg_db(params, band, amp_i, amp_q, CG_RF_DBM);
  endtask

  // ---------------------------------------------------------------------------
  // Map and sweep files
  // ---------------------------------------------------------------------------
  task automatic write_map(input string path, output string error);
    int  fd;
    real irr, phase, gain, conversion;
    error = "";
    fd    = $fopen(path, "w");
    if (fd == 0) begin
      error = $sformatf("%s: cannot write the map", path);
      return;
    end
    for (int b = 0; b < BANDS; b++)
      for (int v = 0; v < CODES; v++)
        for (int a = 0; a < CODES; a++) begin
          outputs_at(b, v, a, 0.0, irr, phase, gain, conversion);
          $fdisplay(fd, "%s %0d %0d %.9g %.9g %.9g %.9g", band_name(b), v, a, irr, phase, gain, conversion);
        end
    $fclose(fd);
  endtask

  // The shift from the fit frequency is added to the LO drive at the chosen
  // codes, LO 0 dBm.
  task automatic write_sweep(input string path, output string error);
    int  fd, var_code, bal_code;
    real f, amp_i, amp_q, phase, irr, low, high;
    error = "";
    for (int b = 0; b < BANDS && error == ""; b++) error = sweep_error(params, b);
    if (error != "") return;
    fd = $fopen(path, "w");
    if (fd == 0) begin
      error = $sformatf("%s: cannot write the sweep", path);
      return;
    end
    for (int b = 0; b < BANDS; b++) begin
      var_code = chosen_var[b];
      bal_code = chosen_bal[b];
      for (int k = 0; k < sweep_count(params, b); k++) begin
        f     = sweep_frequency(params, b, k);
        amp_i = lo_drive(params, b, AMP_I, var_code, bal_code, 0.0) + sweep_shift(params, b, AMP_I, f);
        amp_q = lo_drive(params, b, AMP_Q, var_code, bal_code, 0.0) + sweep_shift(params, b, AMP_Q, f);
        phase = lo_drive(params, b, PHASE, var_code, bal_code, 0.0) + sweep_shift(params, b, PHASE, f);
        if (!(amp_i > 0.0 && amp_q > 0.0)) begin
          error = $sformatf("%s sweep point %0d: LO amplitude is not positive at codes %0d/%0d",
                            band_name(b), k, var_code, bal_code);
          break;
        end
        irr = irr_out_db(params, b, amp_i, amp_q, phase);
        $fdisplay(fd, "%s %.9g %.9g %.9g %.9g", band_name(b), f, irr,
                  pe_out_deg(params, b, phase), g_out_db(params, b, amp_i, amp_q));
      end
      if (error != "") break;
      rejection_bandwidth(params, b, var_code, bal_code, low, high);
      bandwidth_low[b]  = low;
      bandwidth_high[b] = high;
    end
    $fclose(fd);
  endtask

  // The LO-power shift is extended linearly beyond -3 and +3 dBm, so the
  // curve stops at -6 and +6 dBm.
  task automatic write_lo_curve(input string path, output string error);
    int  fd;
    real lo_dbm, irr, phase, gain, conversion;
    error = "";
    fd    = $fopen(path, "w");
    if (fd == 0) begin
      error = $sformatf("%s: cannot write the LO-power curve", path);
      return;
    end
    for (int b = 0; b < BANDS && error == ""; b++)
      for (int step = -12; step <= 12; step++) begin
        lo_dbm = 0.5 * step;
        error  = drive_error(params, b, chosen_var[b], chosen_bal[b], lo_dbm);
        if (error != "") break;
        outputs_at(b, chosen_var[b], chosen_bal[b], lo_dbm, irr, phase, gain, conversion);
        $fdisplay(fd, "%s %.9g %.9g %.9g %.9g %.9g", band_name(b), lo_dbm, irr, phase, gain, conversion);
      end
    $fclose(fd);
  endtask

  // ---------------------------------------------------------------------------
  // Search and report
  // ---------------------------------------------------------------------------
  task automatic run(output string error);
    string path, map_path, sweep_path, curve_path, name;
    bit    has_map, has_sweep, has_curve;
    int    var_code, bal_code;
    real   irr, phase, gain, conversion;

    // arguments
    path = "";
    if (!$value$plusargs("model_params=%s", path) || path == "") begin
      error = {"missing +model_params=FILE, ", USAGE};
      return;
    end
    has_map   = $value$plusargs("map=%s", map_path);
    has_sweep = $value$plusargs("sweep=%s", sweep_path);
    has_curve = $value$plusargs("lo_curve=%s", curve_path);
    if ((has_map && map_path == "") || (has_sweep && sweep_path == "")
        || (has_curve && curve_path == "")) begin
      error = {"empty file name, ", USAGE};
      return;
    end

    load_params(path, params, corner, error);
    if (error != "") return;

    // codes
    for (int b = 0; b < BANDS; b++) begin
      trim_search(params, b, var_code, bal_code, irr, error);
      if (error != "") return;
      chosen_var[b] = var_code;
      chosen_bal[b] = bal_code;
      for (int lo = -1; lo <= 1; lo += 2) begin
        error = drive_error(params, b, chosen_var[b], chosen_bal[b], lo * LO_STEP_DBM);
        if (error != "") return;
      end
    end

    // files
    if (has_map) begin
      write_map(map_path, error);
      if (error != "") return;
    end
    if (has_sweep) begin
      write_sweep(sweep_path, error);
      if (error != "") return;
    end
    if (has_curve) begin
      write_lo_curve(curve_path, error);
      if (error != "") return;
    end

    // Figures. Task outputs go through scalars, because Icarus mishandles
    // variably indexed array elements as task outputs.
    for (int b = 0; b < BANDS; b++) begin
      outputs_at(b, chosen_var[b], chosen_bal[b], 0.0, irr, phase, gain, conversion);
      model_irr_db[b]        = irr;
      model_phase_err_deg[b] = phase;
      model_gain_ratio_db[b] = gain;
      model_cg_db[b]         = conversion;
      outputs_at(b, chosen_var[b], chosen_bal[b], -LO_STEP_DBM, irr, phase, gain, conversion);
      model_irr_lo_m3_db[b] = irr;
      outputs_at(b, chosen_var[b], chosen_bal[b], LO_STEP_DBM, irr, phase, gain, conversion);
      model_irr_lo_p3_db[b] = irr;
      outputs_at(b, MID_CODE, MID_CODE, 0.0, irr, phase, gain, conversion);
      model_irr_mid_db[b] = irr;
      if (!is_finite(model_cg_db[b])) begin
        error = $sformatf("%s: conversion gain at %0g dBm is not finite", band_name(b), CG_RF_DBM);
        return;
      end
    end

    // report
    for (int b = 0; b < BANDS; b++) begin
      name = band_name(b);
      $display("%s.var_code = %0d", name, chosen_var[b]);
      $display("%s.bal_code = %0d", name, chosen_bal[b]);
      $display("%s.model_irr_db = %.9g", name, model_irr_db[b]);
      $display("%s.model_irr_lo_m3_db = %.9g", name, model_irr_lo_m3_db[b]);
      $display("%s.model_irr_lo_p3_db = %.9g", name, model_irr_lo_p3_db[b]);
      $display("%s.model_irr_mid_db = %.9g", name, model_irr_mid_db[b]);
      $display("%s.model_cg_db = %.9g", name, model_cg_db[b]);
      $display("%s.model_phase_err_deg = %.9g", name, model_phase_err_deg[b]);
      $display("%s.model_gain_ratio_db = %.9g", name, model_gain_ratio_db[b]);
      if (has_sweep) begin
        $display("%s.bandwidth_lo_hz = %.9g", name, bandwidth_low[b]);
        $display("%s.bandwidth_hi_hz = %.9g", name, bandwidth_high[b]);
      end
    end
    error = "";
  endtask

  // ---------------------------------------------------------------------------
  // Exit status
  // ---------------------------------------------------------------------------
  initial begin : main
    string error;
    run(error);
    if (error == "") begin
      $finish(0);
    end else begin
      $fdisplay(STDERR, "trim_search: error: %s", error);
`ifdef __ICARUS__
      // $fatal would add its own banner on stdout
      $finish_and_return(1);
`else
      $fatal(1);
`endif
    end
  end

endmodule
