// -----------------------------------------------------------------------------
// trim_ctrl_reset_tb.sv  Reset test of the test controller
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module trim_ctrl_reset_tb;

  localparam real TIME_LIMIT_NS = 1.0e4;

  logic       t_clk;
  logic       t_data;
  logic       t_le;
  logic       rst_n;
  logic [3:0] var_code;
  logic [3:0] bal_code;
  logic       band;
  logic [2:0] tsel;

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

  int unknown_outputs = 0;
  int failures        = 0;
  int report          = 0;

  task automatic emit(input string line);
    $display("%s", line);
    if (report != 0) $fdisplay(report, "%s", line);
  endtask

  // ---------------------------------------------------------------------------
  // Output checks
  // ---------------------------------------------------------------------------
  // Every unknown output bit counts once per check, and any unknown bit also
  // fails the value check, because === never matches x or z.
  task automatic check_outputs(input string name, input logic expect_band);
    logic [11:0] outputs;
    int          unknown;
    #1;
    outputs = {var_code, bal_code, band, tsel};
    unknown = 0;
    foreach (outputs[k])
      if ($isunknown(outputs[k])) unknown++;
    unknown_outputs += unknown;
    if (unknown != 0)
      emit($sformatf("* miss: %s: %0d unknown output bits (%b)", name, unknown, outputs));
    if (!(var_code === 4'd8 && bal_code === 4'd8 && band === expect_band && tsel === 3'd0)) begin
      failures++;
      emit($sformatf("* miss: %s: var %0d bal %0d band %b tsel %0d, expected 8, 8, %b, 0",
                     name, var_code, bal_code, band, tsel, expect_band));
    end
  endtask

  task automatic shift_word(input logic [11:0] word);
    for (int k = 11; k >= 0; k--) begin
      t_data = word[k];
      #10 t_clk = 1'b1;
      #10 t_clk = 1'b0;
    end
    #5  t_le = 1'b1;
    #10 t_le = 1'b0;
    #5;
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // The port floats until the tester drives it, and rst_n is low before
  // vdd_dig is valid. Clock edges with unknown data arrive while rst_n holds
  // the registers.
  initial begin
    string path;

    if ($value$plusargs("report=%s", path)) begin
      report = $fopen(path, "w");
      if (report == 0) $fatal(1, "cannot open the report %s", path);
    end

    t_clk  = 1'bx;
    t_data = 1'bz;
    t_le   = 1'bx;
    rst_n  = 1'bx;
    #10 rst_n = 1'b0;
    #10;
    repeat (3) begin
      #5 t_clk = 1'b1;
      #5 t_le  = 1'b1;
      #5 t_clk = 1'b0;
      #5 t_le  = 1'b0;
    end
    t_clk = 1'bx;
    t_le  = 1'bz;
    #10;
    check_outputs("held in reset", 1'b0);

    // port driven to idle, then reset released
    t_clk  = 1'b0;
    t_le   = 1'b0;
    t_data = 1'b0;
    #20 rst_n = 1'b1;
    #20;
    check_outputs("after reset", 1'b0);

    // 5.2 GHz codes, reached by a band frame
    shift_word({4'd2, 8'h01});
    check_outputs("5.2 GHz after reset", 1'b1);

    emit($sformatf("unknown_outputs = %0d", unknown_outputs));
    emit($sformatf("failures = %0d", failures));
    if (report != 0) $fclose(report);
    $finish;
  end

  initial begin
    #(TIME_LIMIT_NS);
    $fatal(1, "time limit of %.0f ns reached", TIME_LIMIT_NS);
  end

endmodule
