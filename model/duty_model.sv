`timescale 1ps/1fs
module duty_model (
  input  logic [39:0] trim,
  input  logic [3:0]  sel,
  input  logic        chop,
  input  logic        dclk,
  input  real         ctrl,
  output logic        dec
);

  // averaging sections of the detector: 40 kOhm with 150 fF per phase, then 40 kOhm with 200 fF
  localparam real PHASE_TAU = 6e-9;
  localparam real INPUT_TAU = 8e-9;
  localparam real DECISION_DELAY = 100e-12;

  real vdd, vlo, vhi, trim_step, offset;
  real duty [0:7];
  real average [0:7];
  real plus, minus, last_time;
  logic [39:0] applied_trim;
  logic [3:0]  applied_sel;

  initial begin
    vdd = model_params::get("vdd");
    vlo = model_params::get("vlo");
    vhi = model_params::get("vhi");
    trim_step = model_params::get("trim_step");
    offset = model_params::get("comparator_offset");
    for (int p = 0; p < 8; p++) begin
      duty[p] = model_params::get($sformatf("duty_%0d", p));
      average[p] = vdd / 2.0;
    end
    plus = vdd / 2.0;
    minus = vdd / 2.0;
    last_time = 0.0;
    applied_trim = {8{5'd16}};
    applied_sel = 4'b1000;
    dec = 1'b0;
  end

  function automatic real now();
    return $realtime * 1e-12;
  endfunction

  function automatic real output_duty(int p);
    logic [4:0] code;
    code = applied_trim[p*5 +: 5];
    return duty[p] + trim_step * (real'(code) - 16.0);
  endfunction

  function automatic real minus_source();
    return !applied_sel[3] ? vdd / 2.0 : applied_sel[0] ? vhi : vlo;
  endfunction

  // the selected phase passes two sections in cascade, ctrl and the minus side only the second
  task automatic advance();
    real span, first, second, level, cascade;
    int  p;
    span = now() - last_time;
    if (span <= 0.0) return;
    last_time = now();
    first = $exp(-span / PHASE_TAU);
    second = $exp(-span / INPUT_TAU);
    if (applied_sel[3])
      plus = ctrl + (plus - ctrl) * second;
    else begin
      p = applied_sel[2:0];
      level = output_duty(p) * vdd;
      cascade = (average[p] - level) * PHASE_TAU / (PHASE_TAU - INPUT_TAU);
      plus = level + cascade * first + (plus - level - cascade) * second;
    end
    minus = minus_source() + (minus - minus_source()) * second;
    for (p = 0; p < 8; p++)
      average[p] = output_duty(p) * vdd + (average[p] - output_duty(p) * vdd) * first;
  endtask

  always @(trim or sel) begin
    advance();
    applied_trim = trim;
    applied_sel = sel;
  end

  // the chopper swaps the inputs and the decision, so the offset changes sign with chop
  always @(posedge dclk) begin
    logic decision;
    advance();
    decision = (plus - minus + (chop ? -offset : offset)) > 0.0;
    #(DECISION_DELAY * 1e12);
    dec = decision;
  end

endmodule
