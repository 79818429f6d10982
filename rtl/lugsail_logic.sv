module lugsail_logic (
  input  logic        \ref ,
  input  logic        reset_n,
  input  logic [4:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  output logic [15:0] rdata,
  input  logic        fb,
  input  logic        wide,
  input  logic        dec,
  output logic        bias_en,
  output logic        pump_en,
  output logic        ring_en,
  output logic        div_en,
  output logic        hold,
  output logic        preset,
  output logic        rstb,
  output logic        band0,
  output logic        band1,
  output logic        band2,
  output logic        band3,
  output logic        nsel0,
  output logic        nsel1,
  output logic        trim0_0,
  output logic        trim0_1,
  output logic        trim0_2,
  output logic        trim0_3,
  output logic        trim0_4,
  output logic        trim1_0,
  output logic        trim1_1,
  output logic        trim1_2,
  output logic        trim1_3,
  output logic        trim1_4,
  output logic        trim2_0,
  output logic        trim2_1,
  output logic        trim2_2,
  output logic        trim2_3,
  output logic        trim2_4,
  output logic        trim3_0,
  output logic        trim3_1,
  output logic        trim3_2,
  output logic        trim3_3,
  output logic        trim3_4,
  output logic        trim4_0,
  output logic        trim4_1,
  output logic        trim4_2,
  output logic        trim4_3,
  output logic        trim4_4,
  output logic        trim5_0,
  output logic        trim5_1,
  output logic        trim5_2,
  output logic        trim5_3,
  output logic        trim5_4,
  output logic        trim6_0,
  output logic        trim6_1,
  output logic        trim6_2,
  output logic        trim6_3,
  output logic        trim6_4,
  output logic        trim7_0,
  output logic        trim7_1,
  output logic        trim7_2,
  output logic        trim7_3,
  output logic        trim7_4,
  output logic        sel0,
  output logic        sel1,
  output logic        sel2,
  output logic        sel3,
  output logic        chop,
  output logic        dclk
);

  logic        clock;
  logic        sync_reset_n, fb_reset_n;
  logic        wide_sync, dec_sync;

  logic        enable, standby, band_override, trim_override, preset_on_wake;
  logic [4:0]  ratio;
  logic [3:0]  band_set;
  logic [7:0]  bias_wait, compare_wait;
  logic [11:0] preset_wait, lock_timeout;
  logic [39:0] trim_set, trim, trim_codes;

  logic        count_start, count_done, search_count_start, lock_count_start;
  logic [9:0]  count;
  logic        search_start, search_done, searching;
  logic [3:0]  search_band, band;
  logic        locked, lock_enable, lock, cal_fail, in_window;
  logic        trim_start, trim_done, trimming, checking;
  logic        compare_start, compare_done, decision;
  logic        window_compare_start, trim_compare_start;
  logic [3:0]  window_select, trim_select, compare_select, sel;
  logic        window_chop, trim_chop, window_settle;
  logic [3:0]  state;

  assign clock = \ref ;

  // resets and synchronizers
  reset_sync reference_reset (.clock(clock), .reset_n(reset_n), .sync_reset_n(sync_reset_n));
  reset_sync feedback_reset (.clock(~fb), .reset_n(reset_n), .sync_reset_n(fb_reset_n));
  sync2 wide_synchronizer (.clock(clock), .reset_n(sync_reset_n), .d(wide), .q(wide_sync));
  sync2 dec_synchronizer (.clock(clock), .reset_n(sync_reset_n), .d(dec), .q(dec_sync));

  registers bus (
    .clock(clock), .reset_n(sync_reset_n),
    .addr(addr), .wdata(wdata), .write(write), .rdata(rdata),
    .enable(enable), .standby(standby), .band_override(band_override),
    .trim_override(trim_override), .preset_on_wake(preset_on_wake),
    .ratio(ratio), .band_set(band_set), .bias_wait(bias_wait), .preset_wait(preset_wait),
    .compare_wait(compare_wait), .lock_timeout(lock_timeout), .trim_set(trim_set),
    .locked(lock), .cal_fail(cal_fail), .in_window(in_window), .state(state),
    .band(band), .trim(trim)
  );

  // feedback counts, shared by the band search and the lock detector, and each part is
  // returned to idle outside the states that use it so that a restart finds it ready
  assign count_start = searching ? search_count_start : lock_count_start;

  feedback_count counter (
    .clock(clock), .reset_n(sync_reset_n), .fb(fb), .fb_reset_n(fb_reset_n),
    .start(count_start), .abort(!searching && !lock_enable),
    .length(searching ? 9'd256 : 9'd16),
    .done(count_done), .count(count)
  );

  band_search search (
    .clock(clock), .reset_n(sync_reset_n), .start(search_start), .abort(!searching),
    .count_done(count_done && searching), .count(count),
    .count_start(search_count_start), .band(search_band), .done(search_done)
  );

  lock_detect detector (
    .clock(clock), .reset_n(sync_reset_n), .enable(lock_enable), .wide(wide_sync),
    .count_done(count_done && !searching), .count(count),
    .count_start(lock_count_start), .locked(locked)
  );

  // duty detector, shared by the window check and the trim
  assign compare_start = trimming ? trim_compare_start : window_compare_start;
  assign compare_select = trimming ? trim_select : window_select;

  duty_compare comparator (
    .clock(clock), .reset_n(sync_reset_n), .start(compare_start),
    .abort(!trimming && !checking), .select(compare_select), .chop_request(trimming ? trim_chop : window_chop),
    .wait_cycles((trimming || window_settle) ? compare_wait : 8'd0), .dec(dec_sync),
    .sel(sel), .chop(chop), .dclk(dclk), .done(compare_done), .decision(decision)
  );

  duty_trim trimmer (
    .clock(clock), .reset_n(sync_reset_n), .start(trim_start), .abort(!trimming),
    .compare_done(compare_done && trimming), .decision(decision),
    .compare_start(trim_compare_start), .select(trim_select), .chop_request(trim_chop),
    .codes(trim_codes), .done(trim_done)
  );

  sequencer control (
    .clock(clock), .reset_n(sync_reset_n),
    .enable(enable), .standby(standby), .band_override(band_override),
    .trim_override(trim_override), .preset_on_wake(preset_on_wake), .band_set(band_set),
    .bias_wait(bias_wait), .preset_wait(preset_wait), .lock_timeout(lock_timeout),
    .locked(locked), .search_done(search_done), .search_band(search_band),
    .trim_done(trim_done), .compare_done(compare_done && !trimming), .decision(decision),
    .sel(sel),
    .bias_en(bias_en), .pump_en(pump_en), .ring_en(ring_en), .div_en(div_en),
    .hold(hold), .preset(preset), .rstb(rstb),
    .search_start(search_start), .searching(searching),
    .trim_start(trim_start), .trimming(trimming), .checking(checking),
    .lock_enable(lock_enable),
    .compare_start(window_compare_start), .compare_select(window_select),
    .compare_chop(window_chop), .compare_settle(window_settle),
    .band(band), .cal_fail(cal_fail), .in_window(in_window), .lock(lock),
    .state_code(state)
  );

  // codes to the core
  assign trim = trim_override ? trim_set : trim_codes;
  assign {band3, band2, band1, band0} = band;
  assign {nsel1, nsel0} = (ratio == 5'd12) ? 2'b00 : (ratio == 5'd14) ? 2'b01 : 2'b10;
  assign {sel3, sel2, sel1, sel0} = sel;
  assign trim0_0 = trim[0];
  assign trim0_1 = trim[1];
  assign trim0_2 = trim[2];
  assign trim0_3 = trim[3];
  assign trim0_4 = trim[4];
  assign trim1_0 = trim[5];
  assign trim1_1 = trim[6];
  assign trim1_2 = trim[7];
  assign trim1_3 = trim[8];
  assign trim1_4 = trim[9];
  assign trim2_0 = trim[10];
  assign trim2_1 = trim[11];
  assign trim2_2 = trim[12];
  assign trim2_3 = trim[13];
  assign trim2_4 = trim[14];
  assign trim3_0 = trim[15];
  assign trim3_1 = trim[16];
  assign trim3_2 = trim[17];
  assign trim3_3 = trim[18];
  assign trim3_4 = trim[19];
  assign trim4_0 = trim[20];
  assign trim4_1 = trim[21];
  assign trim4_2 = trim[22];
  assign trim4_3 = trim[23];
  assign trim4_4 = trim[24];
  assign trim5_0 = trim[25];
  assign trim5_1 = trim[26];
  assign trim5_2 = trim[27];
  assign trim5_3 = trim[28];
  assign trim5_4 = trim[29];
  assign trim6_0 = trim[30];
  assign trim6_1 = trim[31];
  assign trim6_2 = trim[32];
  assign trim6_3 = trim[33];
  assign trim6_4 = trim[34];
  assign trim7_0 = trim[35];
  assign trim7_1 = trim[36];
  assign trim7_2 = trim[37];
  assign trim7_3 = trim[38];
  assign trim7_4 = trim[39];

endmodule
