`timescale 1ps/1fs
module pll_model (
  input  logic        ref_clock,
  input  logic        bias_en,
  input  logic        pump_en,
  input  logic        ring_en,
  input  logic        div_en,
  input  logic        hold,
  input  logic        preset,
  input  logic        rstb,
  input  logic [3:0]  band,
  input  logic [1:0]  nsel,
  input  logic [39:0] trim,
  input  logic [3:0]  sel,
  input  logic        chop,
  input  logic        dclk,
  output logic        fb,
  output logic        wide,
  output logic        dec
);

  logic up, dn, divider_fb;
  real  ctrl;

  // the bench can replace the divider output, for the detector and the logic alike
  logic replaced, replacement;
  real  replacement_period;

  initial begin
    replaced = 1'b0;
    replacement = 1'b1;
    replacement_period = 0.0;
  end

  assign fb = replaced ? replacement : divider_fb;

  pfd_model detector (.ref_clock(ref_clock), .fb(fb), .up(up), .dn(dn), .wide(wide));

  loop_model loop (
    .up(up), .dn(dn), .bias_en(bias_en), .pump_en(pump_en), .ring_en(ring_en),
    .div_en(div_en), .hold(hold), .preset(preset), .rstb(rstb), .band(band), .nsel(nsel),
    .fb(divider_fb)
  );

  always @(posedge ref_clock) ctrl = loop.control_voltage();

  duty_model duty (.trim(trim), .sel(sel), .chop(chop), .dclk(dclk), .ctrl(ctrl), .dec(dec));

  task automatic free_feedback(real period);
    replacement_period = period;
    replaced = 1'b1;
  endtask

  task automatic stop_feedback();
    replacement_period = 0.0;
    replacement = fb;
    replaced = 1'b1;
  endtask

  initial forever begin
    wait (replaced && replacement_period > 0.0);
    #(replacement_period * 0.5e12);
    if (replaced && replacement_period > 0.0) replacement = !replacement;
  end

endmodule
