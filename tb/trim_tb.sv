`timescale 1ps/1fs
module trim_tb;

  logic        clock;
  logic        reset_n;
  logic        start, compare_start, compare_done, decision, done;
  logic [3:0]  select, sel;
  logic        chop_request, chop, dclk;
  logic        dec;
  logic [39:0] codes;
  logic        table_dec [0:7][0:31][0:1];
  bit          table_set [0:7][0:31][0:1];
  // with +ask, a missing decision is printed as the next query of its phase's search (the first
  // one of that phase only, since the rest depend on its answer) and answered low in its place
  bit          ask_mode;
  bit          asked [0:7];
  int          asks;

  duty_compare comparator (
    .clock(clock), .reset_n(reset_n), .start(compare_start), .abort(1'b0), .select(select),
    .chop_request(chop_request), .wait_cycles(8'd2), .dec(dec), .sel(sel), .chop(chop),
    .dclk(dclk), .done(compare_done), .decision(decision)
  );

  duty_trim trimmer (
    .clock(clock), .reset_n(reset_n), .start(start), .abort(1'b0),
    .compare_done(compare_done), .decision(decision), .compare_start(compare_start),
    .select(select), .chop_request(chop_request), .codes(codes), .done(done)
  );

  initial begin
    clock = 1'b0;
    forever #2000 clock = !clock;
  end

  // the comparator answers from the table for the selected phase, its code and the chop state
  always @(posedge dclk) begin
    if (table_set[sel[2:0]][codes[sel[2:0]*5 +: 5]][chop])
      dec <= table_dec[sel[2:0]][codes[sel[2:0]*5 +: 5]][chop];
    else if (!ask_mode)
      $fatal(1, "no decision for phase %0d code %0d chop %0d", sel[2:0], codes[sel[2:0]*5 +: 5], chop);
    else begin
      if (!asked[sel[2:0]]) begin
        $display("ask %0d %0d %0d", sel[2:0], codes[sel[2:0]*5 +: 5], chop);
        asked[sel[2:0]] = 1'b1;
        asks++;
      end
      dec <= 1'b0;
    end
  end

  // one line a decision: phase, code, chop, decision
  task automatic load();
    string path, line;
    int file, phase, code, chop_state, value, count;
    if (!$value$plusargs("decisions=%s", path)) $fatal(1, "no +decisions=PATH given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      count = $sscanf(line, "%d %d %d %d", phase, code, chop_state, value);
      if (count != 4 || phase < 0 || phase > 7 || code < 0 || code > 31 || chop_state < 0
          || chop_state > 1 || value < 0 || value > 1)
        $fatal(1, "not a decision: %s", line);
      table_dec[phase][code][chop_state] = value[0];
      table_set[phase][code][chop_state] = 1'b1;
    end
    $fclose(file);
  endtask

  initial begin
    ask_mode = $test$plusargs("ask");
    asks = 0;
    load();
    dec = 1'b0;
    start = 1'b0;
    reset_n = 1'b0;
    repeat (2) @(posedge clock);
    reset_n = 1'b1;
    @(negedge clock);
    start = 1'b1;
    @(negedge clock);
    start = 1'b0;
    for (int cycle = 0; cycle < 20000; cycle++) begin
      @(posedge clock);
      if (done) begin
        if (asks == 0)
          for (int p = 0; p < 8; p++) $display("code_%0d = %0d", p, codes[p*5 +: 5]);
        else
          $display("asks = %0d", asks);
        $finish;
      end
    end
    $fatal(1, "the trim did not end within 20000 cycles");
  end

endmodule
