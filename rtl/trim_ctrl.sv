// -----------------------------------------------------------------------------
// trim_ctrl.sv  Three-wire test port and trim registers
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module trim_ctrl (
  input  logic       t_clk,
  input  logic       t_data,
  input  logic       t_le,
  input  logic       rst_n,
  output logic [3:0] var_code,
  output logic [3:0] bal_code,
  output logic       band,
  output logic [2:0] tsel
);

  localparam int         FRAME_BITS = 12;
  localparam logic [3:0] MID_CODE   = 4'd8;
  localparam logic [3:0] COUNT_FULL = 4'd13;

  logic [FRAME_BITS-1:0] frame;
  logic [3:0]            bit_count;
  logic                  open_toggle;
  logic                  open_toggle_seen;

  logic [3:0] var_2g4, bal_2g4;
  logic [3:0] var_5g2, bal_5g2;
  logic       lock;

  // ---------------------------------------------------------------------------
  // Frame start on falling t_le
  // ---------------------------------------------------------------------------
  // The counter is cleared without t_le ever reaching t_clk logic as data.
  // Each falling t_le sets open_toggle unlike open_toggle_seen, and the first
  // t_clk after it sees the difference and restarts the count at one. Bits
  // clocked while t_le is high are thus never counted, and the 12 bits of a
  // frame overwrite whatever they shifted in. The toggle is set from
  // open_toggle_seen rather than flipped, so that a t_le pulse with no bit
  // after it still leaves the frame empty.
  always_ff @(negedge t_le or negedge rst_n) begin
    if (!rst_n) open_toggle <= 1'b0;
    else        open_toggle <= ~open_toggle_seen;
  end

  // ---------------------------------------------------------------------------
  // Shift register and bit counter
  // ---------------------------------------------------------------------------
  // The count stops at 13, so a long frame can never wrap back to 12.
  always_ff @(posedge t_clk or negedge rst_n) begin
    if (!rst_n) begin
      frame            <= '0;
      bit_count        <= '0;
      open_toggle_seen <= 1'b0;
    end else begin
      frame <= {frame[FRAME_BITS-2:0], t_data};
      if (open_toggle_seen != open_toggle) begin
        bit_count        <= 4'd1;
        open_toggle_seen <= open_toggle;
      end else if (bit_count != COUNT_FULL) begin
        bit_count <= bit_count + 4'd1;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Register file, written on rising t_le
  // ---------------------------------------------------------------------------
  logic       commit;
  logic [3:0] address;
  logic [7:0] data;

  assign commit  = (bit_count == FRAME_BITS) && (open_toggle_seen == open_toggle);
  assign address = frame[11:8];
  assign data    = frame[7:0];

  always_ff @(posedge t_le or negedge rst_n) begin
    if (!rst_n) begin
      var_2g4 <= MID_CODE;
      bal_2g4 <= MID_CODE;
      var_5g2 <= MID_CODE;
      bal_5g2 <= MID_CODE;
      lock    <= 1'b0;
      tsel    <= 3'd0;
      band    <= 1'b0;
    end else if (commit) begin
      case (address)
        4'd0:
          if (!lock) {var_2g4, bal_2g4} <= data;
        4'd1:
          if (!lock) {var_5g2, bal_5g2} <= data;
        4'd2: begin
          lock <= lock | data[7];
          tsel <= data[3:1];
          band <= data[0];
        end
        default: ;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Selected band
  // ---------------------------------------------------------------------------
  assign var_code = band ? var_5g2 : var_2g4;
  assign bal_code = band ? bal_5g2 : bal_2g4;

endmodule
