`timescale 1ps/1fs
module wake_tb;

  localparam int PERIOD = 4000;
  localparam logic [3:0] STATE_RUN = 4'd8;

  logic       clock, reset_n, standby;
  logic       bias_en, pump_en, ring_en, div_en, hold, preset, rstb;
  logic       search_start, searching, trim_start, trimming, checking, lock_enable;
  logic       compare_start, compare_chop, compare_settle, cal_fail, in_window, lock;
  logic [3:0] compare_select, band, state_code;
  realtime    wake_edge, ring_en_at, rstb_at;

  // band and trim overridden and the loop reported locked, so that the sequencer runs at once
  sequencer dut (
    .clock(clock), .reset_n(reset_n), .enable(1'b1), .standby(standby), .band_override(1'b1),
    .trim_override(1'b1), .preset_on_wake(1'b0), .band_set(4'd8), .bias_wait(8'd2),
    .preset_wait(12'd2), .lock_timeout(12'd4), .locked(1'b1), .search_done(1'b0),
    .search_band(4'd0), .trim_done(1'b0), .compare_done(1'b1), .decision(1'b0), .sel(4'b1000),
    .bias_en(bias_en), .pump_en(pump_en), .ring_en(ring_en), .div_en(div_en), .hold(hold),
    .preset(preset), .rstb(rstb), .search_start(search_start), .searching(searching),
    .trim_start(trim_start), .trimming(trimming), .checking(checking), .lock_enable(lock_enable),
    .compare_start(compare_start), .compare_select(compare_select), .compare_chop(compare_chop),
    .compare_settle(compare_settle), .band(band), .cal_fail(cal_fail), .in_window(in_window),
    .lock(lock), .state_code(state_code)
  );

  initial begin
    clock = 1'b0;
    forever #(PERIOD / 2) clock = !clock;
  end

  initial begin
    reset_n = 1'b0;
    standby = 1'b0;
    repeat (2) @(posedge clock);
    #(PERIOD / 4);
    reset_n = 1'b1;
    repeat (100) begin
      @(posedge clock);
      if (state_code == STATE_RUN) break;
    end
    if (state_code != STATE_RUN) $fatal(1, "the sequencer did not reach the running state");

    #(PERIOD / 4);
    standby = 1'b1;
    repeat (4) @(posedge clock);
    if (ring_en || rstb) $fatal(1, "ring_en or rstb high in standby");

    // the next rising edge takes the wake
    #(PERIOD / 4);
    standby = 1'b0;
    @(posedge clock);
    wake_edge = $realtime;
    fork
      begin
        @(posedge ring_en);
        ring_en_at = $realtime;
      end
      begin
        @(posedge rstb);
        rstb_at = $realtime;
      end
      begin
        #(8 * PERIOD);
        $fatal(1, "ring_en or rstb did not rise within 8 cycles of the wake");
      end
    join_any
    wait (ring_en_at > 0 && rstb_at > 0);
    $display("reference_period_ps = %0d", PERIOD);
    $display("ring_en_ps = %0.1f", ring_en_at - wake_edge);
    $display("rstb_ps = %0.1f", rstb_at - wake_edge);
    $finish;
  end

endmodule
