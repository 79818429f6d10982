`timescale 1ps/1fs
module pfd_model (
  input  logic ref_clock,
  input  logic fb,
  output logic up,
  output logic dn,
  output logic wide
);

  // the pulse width detector fires at about 100 ps, and the clear follows the reference edge
  localparam real WIDE_THRESHOLD = 100e-12;
  localparam real CLEAR_DELAY = 70e-12;

  real delay, reset_delay;
  real active_since;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    wide = 1'b0;
    active_since = 0.0;
    delay = model_params::get("pfd_delay");
    reset_delay = model_params::get("pfd_reset");
  end

  function automatic real now();
    return $realtime * 1e-12;
  endfunction

  always @(negedge ref_clock) begin
    #(delay * 1e12);
    if (!up && !dn) active_since = now();
    up <= 1'b1;
  end

  always @(negedge fb) begin
    #(delay * 1e12);
    if (!up && !dn) active_since = now();
    dn <= 1'b1;
  end

  // reset once both are set
  always @(posedge up or posedge dn)
    if (up && dn) begin
      #(reset_delay * 1e12);
      up <= 1'b0;
      dn <= 1'b0;
    end

  // wide
  always @(posedge up or posedge dn) begin
    real since;
    since = active_since;
    #(WIDE_THRESHOLD * 1e12);
    if ((up || dn) && active_since == since) wide = 1'b1;
  end

  always @(negedge ref_clock) begin
    #(CLEAR_DELAY * 1e12);
    if (!((up || dn) && now() - active_since >= WIDE_THRESHOLD)) wide = 1'b0;
  end

endmodule
