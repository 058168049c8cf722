// -----------------------------------------------------------------------------
// quad_law_probe.sv  Prints the model's quad law k(A)
// -----------------------------------------------------------------------------
module quad_law_probe;
  import iroise_model_pkg::quad_law;

  localparam int STDERR = 32'h8000_0002;

  initial begin : probe
    string amp_text, vq_text;
    real   amp_mv, vq_mv;
    if (!$value$plusargs("amp_mv=%s", amp_text) || !$value$plusargs("vq_mv=%s", vq_text)
        || $sscanf(amp_text, "%f", amp_mv) != 1 || $sscanf(vq_text, "%f", vq_mv) != 1) begin
      $fdisplay(STDERR, "quad_law_probe: error: usage: +amp_mv=MV +vq_mv=MV");
      $finish_and_return(1);
    end else begin
      $display("k = %.17g", quad_law(amp_mv, vq_mv));
      $finish(0);
    end
  end

endmodule
