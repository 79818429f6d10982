`timescale 1ps/1fs
module step_tb;

  localparam int PERIOD = 4000;
  localparam int LOCK_CYCLES = 20;
  localparam logic [3:0] STATE_CLOSE = 4'd4;
  localparam logic [3:0] STATE_STEP = 4'd6;
  localparam logic [3:0] STATE_FAIL = 4'd11;

  logic       clock, reset_n, locked;
  logic       bias_en, pump_en, ring_en, div_en, hold, preset, rstb;
  logic       search_start, searching, trim_start, trimming, checking, lock_enable;
  logic       compare_start, compare_chop, compare_settle, cal_fail, in_window, lock;
  logic [3:0] compare_select, band, state_code, state_before;
  int         enabled, close_cycles, steps, shortest;

  // every window check reads ctrl below the window, so the band steps down to 0 and fails
  sequencer dut (
    .clock(clock), .reset_n(reset_n), .enable(1'b1), .standby(1'b0), .band_override(1'b0),
    .trim_override(1'b1), .preset_on_wake(1'b0), .band_set(4'd8), .bias_wait(8'd2),
    .preset_wait(12'd2), .lock_timeout(12'd200), .locked(locked), .search_done(1'b1),
    .search_band(4'd8), .trim_done(1'b0), .compare_done(1'b1), .decision(1'b0), .sel(4'b1000),
    .bias_en(bias_en), .pump_en(pump_en), .ring_en(ring_en), .div_en(div_en), .hold(hold),
    .preset(preset), .rstb(rstb), .search_start(search_start), .searching(searching),
    .trim_start(trim_start), .trimming(trimming), .checking(checking), .lock_enable(lock_enable),
    .compare_start(compare_start), .compare_select(compare_select), .compare_chop(compare_chop),
    .compare_settle(compare_settle), .band(band), .cal_fail(cal_fail), .in_window(in_window),
    .lock(lock), .state_code(state_code)
  );

  // the lock detector's timing: cleared on the edge after lock_enable falls, raised after
  // LOCK_CYCLES enabled cycles
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      enabled <= 0;
      locked <= 1'b0;
    end else if (!lock_enable) begin
      enabled <= 0;
      locked <= 1'b0;
    end else begin
      if (enabled < LOCK_CYCLES) enabled <= enabled + 1;
      locked <= (enabled == LOCK_CYCLES);
    end

  initial begin
    clock = 1'b0;
    forever #(PERIOD / 2) clock = !clock;
  end

  always @(posedge clock) begin
    state_before <= state_code;
    if (state_code == STATE_CLOSE) close_cycles <= close_cycles + 1;
    if (state_before == STATE_CLOSE && state_code != STATE_CLOSE && steps > 0 && close_cycles < shortest)
      shortest <= close_cycles;
    if (state_code == STATE_STEP && state_before != STATE_STEP) begin
      steps <= steps + 1;
      close_cycles <= 0;
    end
  end

  initial begin
    reset_n = 1'b0;
    steps = 0;
    close_cycles = 0;
    shortest = 1 << 30;
    repeat (2) @(posedge clock);
    #(PERIOD / 4);
    reset_n = 1'b1;
    repeat (20000) begin
      @(posedge clock);
      if (state_code == STATE_FAIL) break;
    end
    if (state_code != STATE_FAIL) $fatal(1, "the sequencer did not step down to band 0 and fail");
    $display("lock_cycles = %0d", LOCK_CYCLES);
    $display("steps = %0d", steps);
    $display("close_cycles_after_step = %0d", shortest);
    $finish;
  end

endmodule
