// -----------------------------------------------------------------------------
// irr_main.sv  Image rejection of an ngspice wrdata record
// -----------------------------------------------------------------------------
module irr_main;
  import irr_pkg::*;
  import number_text_pkg::*;

  localparam int    STDERR     = 32'h8000_0002;
  localparam int    MAX_FIELDS = 9;
  localparam string USAGE      = "usage: irr +rec=FILE +fif=HZ +sense=+1|-1 [+fref=HZ] | irr +gain_ratio_db=DB +phase_error_deg=DEG";

  // value kinds from parse_value
  localparam int VALUE_OK         = 0;
  localparam int VALUE_UNPARSED   = 1;
  localparam int VALUE_NON_FINITE = 2;

  string field [MAX_FIELDS];
  int    field_count;

  real   time_s [];
  real   column_i [];
  real   column_q [];
  real   column_ref [];

  // ---------------------------------------------------------------------------
  // Text helpers
  // ---------------------------------------------------------------------------
  // $sscanf splits on white space much faster than a loop over characters
  // in vvp. It cannot write into an array element, hence the scalars.
  task automatic split_line(input string line);
    string f0, f1, f2, f3, f4, f5, f6, f7, f8;
    field_count = $sscanf(line, "%s %s %s %s %s %s %s %s %s",
                          f0, f1, f2, f3, f4, f5, f6, f7, f8);
    if (field_count < 0) field_count = 0;
    field = '{f0, f1, f2, f3, f4, f5, f6, f7, f8};
  endtask

  function automatic string count_text(int count);
    if (count < MAX_FIELDS) return $sformatf("%0d", count);
    return $sformatf("%0d or more", MAX_FIELDS);
  endfunction

  // $sscanf stops at trailing characters, which the second conversion
  // catches, and reads "." or "-." as zero, so every zero is checked again.
  task automatic parse_value(input string text, output real value, output int kind);
    string rest;
    value = 0.0;
    if ($sscanf(text, "%f%s", value, rest) == 1 && (value != 0.0 || is_number_text(text)))
      kind = is_finite(value) ? VALUE_OK : VALUE_NON_FINITE;
    else if (is_non_finite_text(text))
      kind = VALUE_NON_FINITE;
    else
      kind = VALUE_UNPARSED;
  endtask

  // ---------------------------------------------------------------------------
  // Arguments
  // ---------------------------------------------------------------------------
  task automatic frequency_argument(input  string name,
                                    output bit    present,
                                    output real   value,
                                    output string error);
    string text;
    int    kind;
    present = 0;
    value   = 0.0;
    error   = "";
    if (!$value$plusargs({name, "=%s"}, text)) return;
    present = 1;
    parse_value(text, value, kind);
    if (kind != VALUE_OK || value <= 0.0)
      error = $sformatf("bad +%s=%s, expected a positive frequency in Hz", name, text);
  endtask

  // ---------------------------------------------------------------------------
  // Record reader
  // ---------------------------------------------------------------------------
  task automatic read_record(input string path, output int columns, output string error);
    string line;
    int    fd, line_number, rows, capacity, kind, numeric;
    real   number, value [4];

    columns     = 0;
    error       = "";
    rows        = 0;
    capacity    = 1024;
    line_number = 0;
    time_s      = new[capacity];
    column_i    = new[capacity];
    column_q    = new[capacity];
    column_ref  = new[capacity];

    fd = $fopen(path, "r");
    if (fd == 0) begin
      error = $sformatf("%s: cannot open the record", path);
      return;
    end

    while ($fgets(line, fd) > 0) begin
      line_number++;
      split_line(line);
      if (field_count == 0) continue;

      // header of vector names
      if (columns == 0) begin
        if (field_count < 3 || field_count > 4) begin
          error = $sformatf("%s line %0d: %s column(s), expected time, i, q and an optional reference",
                            path, line_number, count_text(field_count));
          break;
        end
        numeric = 0;
        for (int k = 0; k < field_count; k++) begin
          parse_value(field[k], number, kind);
          if (kind == VALUE_OK) numeric++;
        end
        if (numeric == field_count) begin
          error = $sformatf("%s line %0d: numbers where the header of vector names belongs",
                            path, line_number);
          break;
        end
        // without wr_singlescale every vector brings its own time column
        for (int k = 1; k < field_count && error == ""; k++)
          for (int j = 0; j < k; j++)
            if (field[j] == field[k])
              error = $sformatf("%s line %0d: vector name '%s' repeats, write with wr_singlescale set",
                                path, line_number, field[k]);
        if (error != "") break;
        columns = field_count;
        continue;
      end

      // sample row
      if (field_count != columns) begin
        error = $sformatf("%s line %0d: %s value(s), expected %0d",
                          path, line_number, count_text(field_count), columns);
        break;
      end
      // Icarus crashes when a task output is a variably indexed element of
      // an automatic array, so each value goes through a scalar first.
      for (int k = 0; k < columns && error == ""; k++) begin
        parse_value(field[k], number, kind);
        value[k] = number;
        if (kind == VALUE_UNPARSED)
          error = $sformatf("%s line %0d: unparsed value '%s'", path, line_number, field[k]);
        else if (kind == VALUE_NON_FINITE)
          error = $sformatf("%s line %0d: non-finite value '%s'", path, line_number, field[k]);
      end
      if (error != "") break;

      if (rows == capacity) begin
        capacity   = 2 * capacity;
        time_s     = new[capacity](time_s);
        column_i   = new[capacity](column_i);
        column_q   = new[capacity](column_q);
        column_ref = new[capacity](column_ref);
      end
      time_s[rows]   = value[0];
      column_i[rows] = value[1];
      column_q[rows] = value[2];
      if (columns == 4) column_ref[rows] = value[3];
      rows++;
    end
    $fclose(fd);
    if (error != "") return;

    if (line_number == 0 || columns == 0) begin
      error = $sformatf("%s: empty record", path);
      return;
    end
    if (rows == 0) begin
      error = $sformatf("%s: header only, no samples", path);
      return;
    end
    time_s     = new[rows](time_s);
    column_i   = new[rows](column_i);
    column_q   = new[rows](column_q);
    column_ref = new[rows](column_ref);
  endtask

  // ---------------------------------------------------------------------------
  // Measurement
  // ---------------------------------------------------------------------------
  task automatic run(output string error);
    string       path, sense_text;
    bit          has_fif, has_fref;
    real         fif, fref, step, cycles;
    int          sense, columns, periods, count, last;
    irr_status_e status;
    real         amp_i, amp_q, gain_ratio, phase_error_deg, irr_db, amp_ref;
    real         window_i [], window_q [], window_ref [];

    // arguments
    path = "";
    if (!$value$plusargs("rec=%s", path) || path == "") begin
      error = {"missing +rec=FILE, ", USAGE};
      return;
    end
    frequency_argument("fif", has_fif, fif, error);
    if (error != "") return;
    if (!has_fif) begin
      error = {"missing +fif=HZ, ", USAGE};
      return;
    end
    if (!$value$plusargs("sense=%s", sense_text)) begin
      error = {"missing +sense=+1|-1, ", USAGE};
      return;
    end
    if (sense_text == "1" || sense_text == "+1") sense = 1;
    else if (sense_text == "-1") sense = -1;
    else begin
      error = $sformatf("bad +sense=%s, expected +1 or -1", sense_text);
      return;
    end
    frequency_argument("fref", has_fref, fref, error);
    if (error != "") return;

    // record
    read_record(path, columns, error);
    if (error != "") return;
    if (columns == 4 && !has_fref) begin
      error = $sformatf("%s: reference column present but no +fref=HZ", path);
      return;
    end
    if (columns == 3 && has_fref) begin
      error = $sformatf("%s: +fref given but the record has no reference column", path);
      return;
    end

    record_window(time_s, fif, status, periods, count);
    if (status != IRR_OK) begin
      last = time_s.size() - 1;
      if (last > 0) begin
        step   = (time_s[last] - time_s[0]) / last;
        cycles = (time_s[last] - time_s[0] + step) * fif;
        error  = $sformatf("%s: %s (%0d samples, %.4g IF periods)",
                           path, status_text(status), time_s.size(), cycles);
      end else begin
        error = $sformatf("%s: %s (%0d sample)", path, status_text(status), time_s.size());
      end
      return;
    end

    // fit over exactly the whole periods
    window_i = new[count](column_i);
    window_q = new[count](column_q);
    measure(window_i, window_q, periods, sense,
            status, amp_i, amp_q, gain_ratio, phase_error_deg, irr_db);
    if (status != IRR_OK) begin
      error = $sformatf("%s: %s", path, status_text(status));
      return;
    end

    if (columns == 4) begin
      step       = (time_s[time_s.size() - 1] - time_s[0]) / (time_s.size() - 1);
      window_ref = new[count](column_ref);
      tone_amplitude(window_ref, fref * step, status, amp_ref);
      if (status != IRR_OK) begin
        error = $sformatf("%s: reference column at +fref: %s", path, status_text(status));
        return;
      end
    end

    // report
    $display("amp_i = %.9g", amp_i);
    $display("amp_q = %.9g", amp_q);
    $display("gain_ratio_db = %.9g", 20.0 * $log10(gain_ratio));
    $display("phase_error_deg = %.9g", phase_error_deg);
    $display("irr_db = %.9g", irr_db);
    if (columns == 4) $display("amp_ref = %.9g", amp_ref);
    error = "";
  endtask

  // ---------------------------------------------------------------------------
  // Rejection of a known imbalance
  // ---------------------------------------------------------------------------
  // For imbalances measured without a record, such as an AC run of the IF
  // amplifiers.
  task automatic number_argument(input  string name,
                                 output real   value,
                                 output string error);
    string text;
    int    kind;
    value = 0.0;
    error = "";
    if (!$value$plusargs({name, "=%s"}, text) || text == "") begin
      error = {"missing +", name, "=, ", USAGE};
      return;
    end
    parse_value(text, value, kind);
    if (kind != VALUE_OK)
      error = $sformatf("bad +%s=%s, expected a finite number", name, text);
  endtask

  task automatic imbalance(output string error);
    real gain_db, phase_deg;
    error = "";
    if ($test$plusargs("rec=")) begin
      error = {"+rec cannot go with +gain_ratio_db or +phase_error_deg, ", USAGE};
      return;
    end
    number_argument("gain_ratio_db", gain_db, error);
    if (error != "") return;
    number_argument("phase_error_deg", phase_deg, error);
    if (error != "") return;
    $display("gain_ratio_db = %.9g", gain_db);
    $display("phase_error_deg = %.9g", phase_deg);
    $display("irr_db = %.9g", image_rejection_db(10.0 ** (gain_db / 20.0), phase_deg));
  endtask

  // ---------------------------------------------------------------------------
  // Exit status
  // ---------------------------------------------------------------------------
  initial begin : main
    string error;
    if ($test$plusargs("gain_ratio_db=") || $test$plusargs("phase_error_deg="))
      imbalance(error);
    else
      run(error);
    if (error == "") begin
      $finish(0);
    end else begin
      $fdisplay(STDERR, "irr: error: %s", error);
`ifdef __ICARUS__
      // $fatal would add its own banner on stdout
      $finish_and_return(1);
`else
      $fatal(1);
`endif
    end
  end

endmodule
