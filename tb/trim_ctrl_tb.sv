// -----------------------------------------------------------------------------
// trim_ctrl_tb.sv  Production trim and port checks around the model
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module trim_ctrl_tb;
  import irr_pkg::*;

  localparam real CLOCK_HALF_NS      = 10.0;
  localparam real IF_PERIOD_NS       = 50.0;
  localparam real MODEL_STEP_NS      = 0.5;
  localparam int  SAMPLES_PER_PERIOD = 25;
  localparam int  RECORD_PERIODS     = 2;
  localparam int  SENSE              = 1;
  localparam real IRR_MIN_DB         = 30.0;
  localparam real RF_DBM             = -40.0;
  localparam real LO_DBM             = 0.0;
  localparam int  MAX_PASSES         = 4;
  localparam real TIME_LIMIT_NS      = 2.0e6;

  logic       t_clk;
  logic       t_data;
  logic       t_le;
  logic       rst_n;
  logic [3:0] var_code;
  logic [3:0] bal_code;
  logic       band;
  logic [2:0] tsel;
  real        rf_dbm;
  real        lo_dbm;
  real        if_i;
  real        if_q;

  trim_ctrl dut (
    .t_clk    (t_clk),
    .t_data   (t_data),
    .t_le     (t_le),
    .rst_n    (rst_n),
    .var_code (var_code),
    .bal_code (bal_code),
    .band     (band),
    .tsel     (tsel)
  );

  iroise_quad_model model (
    .band     (band),
    .var_code (var_code),
    .bal_code (bal_code),
    .rf_dbm   (rf_dbm),
    .lo_dbm   (lo_dbm),
    .if_i     (if_i),
    .if_q     (if_q)
  );

  // ---------------------------------------------------------------------------
  // Expected register state
  // ---------------------------------------------------------------------------
  logic [3:0] expect_var [2];
  logic [3:0] expect_bal [2];
  logic       expect_lock;
  logic       expect_band;
  logic [2:0] expect_tsel;

  int checks       = 0;
  int failures     = 0;
  int frames       = 0;
  int short_frames = 0;
  int long_frames  = 0;
  int measurements = 0;
  int bad_records  = 0;
  int report       = 0;

  string first_bad_record = "";

  task automatic expect_reset();
    for (int b = 0; b < 2; b++) begin
      expect_var[b] = 4'd8;
      expect_bal[b] = 4'd8;
    end
    expect_lock = 1'b0;
    expect_band = 1'b0;
    expect_tsel = 3'd0;
  endtask

  task automatic expect_frame(input logic [3:0] address, input logic [7:0] data);
    case (address)
      4'd0, 4'd1:
        if (!expect_lock) {expect_var[address], expect_bal[address]} = data;
      4'd2: begin
        expect_lock = expect_lock | data[7];
        expect_tsel = data[3:1];
        expect_band = data[0];
      end
      default: ;
    endcase
  endtask

  // ---------------------------------------------------------------------------
  // Report
  // ---------------------------------------------------------------------------
  task automatic emit(input string line);
    $display("%s", line);
    if (report != 0) $fdisplay(report, "%s", line);
  endtask

  task automatic check(input string name, input bit condition, input string detail = "");
    checks++;
    if (!condition) begin
      failures++;
      emit($sformatf("* miss: %s: %s", name, detail));
    end
  endtask

  // ---------------------------------------------------------------------------
  // Test port
  // ---------------------------------------------------------------------------
  // t_data changes while t_clk is low. t_le rises 5 ns after the last falling
  // t_clk and falls 10 ns later, well inside the constraint's window.
  task automatic shift_bits(input logic [31:0] word, input int count);
    for (int k = count - 1; k >= 0; k--) begin
      t_data = word[k];
      #(CLOCK_HALF_NS) t_clk = 1'b1;
      #(CLOCK_HALF_NS) t_clk = 1'b0;
    end
  endtask

  task automatic pulse_le();
    #5  t_le = 1'b1;
    #10 t_le = 1'b0;
    #5;
  endtask

  task automatic count_frame(input int bits);
    frames++;
    if (bits < 12) short_frames++;
    if (bits > 12) long_frames++;
  endtask

  task automatic empty_frame();
    pulse_le();
    count_frame(0);
  endtask

  // A short frame carries the word's low bits, and a long frame leading ones
  // and then the whole word. Either one leaves a valid word in the shift
  // register, so only the bit count stands between it and a write.
  task automatic send_frame(input logic [3:0] address, input logic [7:0] data,
                            input int bits = 12);
    logic [31:0] word;
    if (bits < 1 || bits > 32) $fatal(1, "send_frame: %0d bits is not a test case", bits);
    word = {20'hFFFFF, address, data};
    shift_bits(word, bits);
    pulse_le();
    count_frame(bits);
    if (bits == 12) expect_frame(address, data);
  endtask

  function automatic logic [7:0] control_word(input logic lock_bit, input logic [2:0] select,
                                              input logic band_bit);
    return {lock_bit, 3'b000, select, band_bit};
  endfunction

  task automatic select_band(input logic band_bit);
    send_frame(4'd2, control_word(1'b0, expect_tsel, band_bit));
  endtask

  // ---------------------------------------------------------------------------
  // Output checks
  // ---------------------------------------------------------------------------
  task automatic check_outputs(input string name);
    int  b;
    logic ok;
    #1;
    b  = expect_band;
    ok = (var_code === expect_var[b]) && (bal_code === expect_bal[b])
         && (band === expect_band) && (tsel === expect_tsel);
    check(name, ok,
          $sformatf("band %b tsel %0d var %0d bal %0d, expected band %b tsel %0d var %0d bal %0d",
                    band, tsel, var_code, bal_code,
                    expect_band, expect_tsel, expect_var[b], expect_bal[b]));
  endtask

  // Both bands are read by switching band with frames whose lock bit is low,
  // which must never clear a lock.
  task automatic check_all(input string name);
    logic band_before;
    band_before = expect_band;
    check_outputs({name, ", selected band"});
    select_band(~band_before);
    check_outputs({name, ", other band"});
    select_band(band_before);
  endtask

  // ---------------------------------------------------------------------------
  // Image rejection
  // ---------------------------------------------------------------------------
  // The model updates its outputs every 0.5 ns. Samples are taken half a
  // step after an update, 25 a period, after one IF period of settling. A
  // record that cannot be measured reads as the package's -300 dB floor, so
  // the search passes over it and the checks after lock fail.
  task automatic measure_irr(output real irr_db, output real gain_ratio, output real phase_deg);
    real         i_record [];
    real         q_record [];
    real         now, next, amp_i, amp_q;
    irr_status_e status;
    int          samples;

    #(IF_PERIOD_NS);
    now  = $realtime;
    next = MODEL_STEP_NS * $floor(now / MODEL_STEP_NS) + 0.5 * MODEL_STEP_NS;
    if (next <= now) next = next + MODEL_STEP_NS;
    #(next - now);

    samples  = SAMPLES_PER_PERIOD * RECORD_PERIODS;
    i_record = new[samples];
    q_record = new[samples];
    for (int k = 0; k < samples; k++) begin
      i_record[k] = if_i;
      q_record[k] = if_q;
      #(IF_PERIOD_NS / SAMPLES_PER_PERIOD);
    end

    measure(i_record, q_record, RECORD_PERIODS, SENSE, status,
            amp_i, amp_q, gain_ratio, phase_deg, irr_db);
    measurements++;
    if (status != IRR_OK) begin
      if (bad_records == 0)
        first_bad_record = $sformatf("band %b, codes %0d/%0d: %s",
                                     band, var_code, bal_code, status_text(status));
      bad_records++;
      irr_db = -IRR_LIMIT_DB;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Trim search
  // ---------------------------------------------------------------------------
  // Coordinate search by measurement alone: the varactor code is scanned at
  // the best balun code and then the balun code at the best varactor code,
  // until a pass moves neither.
  task automatic trim_band(input  int         band_index,
                           output logic [3:0] best_var,
                           output logic [3:0] best_bal,
                           output real        mid_irr_db);
    real  irr_db, best_irr_db, gain_ratio, phase_deg;
    logic moved;

    select_band(band_index[0]);
    best_var = 4'd8;
    best_bal = 4'd8;
    send_frame(band_index[3:0], {best_var, best_bal});
    measure_irr(best_irr_db, gain_ratio, phase_deg);
    mid_irr_db = best_irr_db;

    for (int pass = 0; pass < MAX_PASSES; pass++) begin
      moved = 1'b0;
      for (int code = 0; code < 16; code++) begin
        if (code == best_var) continue;
        send_frame(band_index[3:0], {code[3:0], best_bal});
        measure_irr(irr_db, gain_ratio, phase_deg);
        if (irr_db > best_irr_db) begin
          best_irr_db = irr_db;
          best_var    = code[3:0];
          moved       = 1'b1;
        end
      end
      for (int code = 0; code < 16; code++) begin
        if (code == best_bal) continue;
        send_frame(band_index[3:0], {best_var, code[3:0]});
        measure_irr(irr_db, gain_ratio, phase_deg);
        if (irr_db > best_irr_db) begin
          best_irr_db = irr_db;
          best_bal    = code[3:0];
          moved       = 1'b1;
        end
      end
      if (!moved) break;
    end

    send_frame(band_index[3:0], {best_var, best_bal});
  endtask

  // ---------------------------------------------------------------------------
  // Test sequence
  // ---------------------------------------------------------------------------
  logic [3:0] trim_var [2];
  logic [3:0] trim_bal [2];
  real        mid_irr_db [2];
  real        locked_irr_db [2];

  initial begin
    string path;
    real   gain_ratio, phase_deg;

    if ($value$plusargs("report=%s", path)) begin
      report = $fopen(path, "w");
      if (report == 0) $fatal(1, "cannot open the report %s", path);
    end

    rf_dbm = RF_DBM;
    lo_dbm = LO_DBM;
    t_clk  = 1'b0;
    t_data = 1'b0;
    t_le   = 1'b0;
    rst_n  = 1'b0;
    expect_reset();
    #20 rst_n = 1'b1;
    #20;

    // reset values
    check_all("reset values");

    // writes before lock
    send_frame(4'd0, 8'h5A);
    check_all("write 2.4 GHz codes");
    send_frame(4'd1, 8'hC3);
    check_all("write 5.2 GHz codes");
    send_frame(4'd2, control_word(1'b0, 3'd5, 1'b1));
    check_outputs("write band and test-bus select");
    send_frame(4'd2, control_word(1'b0, 3'd0, 1'b0));
    check_outputs("return to 2.4 GHz, test bus open");

    // short and long frames
    for (int address = 0; address < 3; address++) begin
      send_frame(address[3:0], 8'h96, 11);
      check_all($sformatf("11-bit frame to address %0d", address));
      send_frame(address[3:0], 8'h69, 13);
      check_all($sformatf("13-bit frame to address %0d", address));
    end
    send_frame(4'd0, 8'h69, 28);
    check_all("28-bit frame to address 0");

    // unknown addresses
    for (int address = 3; address < 16; address++) begin
      send_frame(address[3:0], 8'hFF);
      check_all($sformatf("frame to unknown address %0d", address));
    end

    // clocks while t_le is high are not sampled
    shift_bits({20'h00000, 4'd0, 8'h21}, 12);
    #5 t_le = 1'b1;
    count_frame(12);
    expect_frame(4'd0, 8'h21);
    shift_bits({20'h00000, 4'd0, 8'hE7}, 12);
    #5 t_le = 1'b0;
    empty_frame();
    check_all("clocks while t_le is high");
    #5 t_le = 1'b1;
    count_frame(0);
    shift_bits({20'h00000, 4'd1, 8'h7E}, 5);
    #5 t_le = 1'b0;
    send_frame(4'd1, 8'h7E);
    check_all("frame after clocks while t_le is high");

    // frames around an empty frame
    shift_bits({20'h00000, 4'd0, 8'hB4} >> 6, 6);
    pulse_le();
    count_frame(6);
    empty_frame();
    shift_bits({20'h00000, 4'd0, 8'hB4}, 6);
    pulse_le();
    count_frame(6);
    check_all("frame split by an empty frame");
    send_frame(4'd1, 8'h4D);
    empty_frame();
    send_frame(4'd1, 8'hD4);
    check_all("good frame after an empty frame");

    // trim
    trim_band(0, trim_var[0], trim_bal[0], mid_irr_db[0]);
    trim_band(1, trim_var[1], trim_bal[1], mid_irr_db[1]);

    // lock
    send_frame(4'd2, control_word(1'b1, 3'd0, 1'b0));
    check_all("lock at the trim codes");
    send_frame(4'd0, ~{trim_var[0], trim_bal[0]});
    check_all("locked 2.4 GHz codes against a write");
    send_frame(4'd1, ~{trim_var[1], trim_bal[1]});
    check_all("locked 5.2 GHz codes against a write");
    send_frame(4'd2, control_word(1'b0, 3'd6, 1'b1));
    check_outputs("band and test-bus select writable after lock");
    send_frame(4'd2, control_word(1'b0, 3'd3, 1'b0));
    check_outputs("test-bus select rewritten after lock");
    send_frame(4'd0, 8'h00);
    send_frame(4'd1, 8'hFF);
    check_all("lock kept after frames with bit 7 low");

    // image rejection after lock
    for (int b = 0; b < 2; b++) begin
      select_band(b[0]);
      measure_irr(locked_irr_db[b], gain_ratio, phase_deg);
      check($sformatf("image rejection after lock, band %0d", b),
            locked_irr_db[b] >= IRR_MIN_DB,
            $sformatf("%.2f dB against %.1f dB (gain ratio %.4f, phase error %.3f deg)",
                      locked_irr_db[b], IRR_MIN_DB, gain_ratio, phase_deg));
    end
    select_band(1'b0);

    // reset in mid-frame
    shift_bits({20'h00000, 4'd0, 8'h3C} >> 6, 6);
    #5  rst_n = 1'b0;
    #10 rst_n = 1'b1;
    #5;
    expect_reset();
    check_outputs("reset in mid-frame");
    shift_bits({20'h00000, 4'd0, 8'h3C}, 6);
    pulse_le();
    count_frame(6);
    check_all("frame cut by reset");
    send_frame(4'd0, 8'h3C);
    check_all("good frame after reset");
    send_frame(4'd2, control_word(1'b1, 3'd0, 1'b0));
    send_frame(4'd0, 8'h88);
    check_all("lock again after reset");

    check("every record measured", bad_records == 0,
          $sformatf("%0d of %0d records failed, the first at %s",
                    bad_records, measurements, first_bad_record));

    // figures
    emit($sformatf("failures = %0d", failures));
    emit($sformatf("checks = %0d", checks));
    emit($sformatf("frames = %0d", frames));
    emit($sformatf("short_frames = %0d", short_frames));
    emit($sformatf("long_frames = %0d", long_frames));
    emit($sformatf("measurements = %0d", measurements));
    emit($sformatf("irr_2g4_mid_db = %.3f", mid_irr_db[0]));
    emit($sformatf("irr_5g2_mid_db = %.3f", mid_irr_db[1]));
    emit($sformatf("irr_2g4_db = %.3f", locked_irr_db[0]));
    emit($sformatf("irr_5g2_db = %.3f", locked_irr_db[1]));
    emit($sformatf("codes_2g4_var = %0d", trim_var[0]));
    emit($sformatf("codes_2g4_bal = %0d", trim_bal[0]));
    emit($sformatf("codes_5g2_var = %0d", trim_var[1]));
    emit($sformatf("codes_5g2_bal = %0d", trim_bal[1]));
    if (report != 0) $fclose(report);
    $finish;
  end

  initial begin
    #(TIME_LIMIT_NS);
    $fatal(1, "time limit of %.0f ns reached", TIME_LIMIT_NS);
  end

endmodule
