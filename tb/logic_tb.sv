`timescale 1ps/1fs
module logic_tb;

  localparam int REGISTER_CONTROL = 0;
  localparam int REGISTER_RATIO = 1;
  localparam int REGISTER_STATUS = 16;
  localparam int REGISTER_BAND = 17;
  localparam int STATE_SEARCH = 3;
  localparam int STATE_CLOSE = 4;
  localparam int STATE_TRIM = 7;
  localparam int STATE_RUN = 8;
  localparam int STATE_STANDBY = 9;
  localparam int STATE_FAIL = 11;

  logic        clock;
  logic        reset_n;
  logic [4:0]  addr;
  logic [15:0] wdata;
  logic        write;
  logic [15:0] rdata;
  logic        fb, wide, dec;
  logic        bias_en, pump_en, ring_en, div_en, hold, preset, rstb;
  logic [3:0]  band;
  logic [1:0]  nsel;
  logic [39:0] trim;
  logic [3:0]  sel;
  logic        chop, dclk;

  real tref, vlo, vhi, vmid;
  string case_name;
  int errors;
  bit preset_checked = 1'b0;
  bit lock_seen = 1'b0;
  bit detector_lock_seen = 1'b0;
  bit zero_count = 1'b0;
  longint cycles;

  // reference
  initial begin
    tref = model_params::get("tref");
    vlo = model_params::get("vlo");
    vhi = model_params::get("vhi");
    vmid = model_params::get("vmid");
    clock = 1'b0;
    forever begin
      #(tref * 0.5e12);
      clock = !clock;
    end
  end

  always @(posedge clock) cycles++;

  lugsail_logic dut (
    .\ref (clock), .reset_n(reset_n), .addr(addr), .wdata(wdata), .write(write), .rdata(rdata),
    .fb(fb), .wide(wide), .dec(dec),
    .bias_en(bias_en), .pump_en(pump_en), .ring_en(ring_en), .div_en(div_en), .hold(hold),
    .preset(preset), .rstb(rstb),
    .band0(band[0]), .band1(band[1]), .band2(band[2]), .band3(band[3]),
    .nsel0(nsel[0]), .nsel1(nsel[1]),
    .trim0_0(trim[0]), .trim0_1(trim[1]), .trim0_2(trim[2]), .trim0_3(trim[3]), .trim0_4(trim[4]),
    .trim1_0(trim[5]), .trim1_1(trim[6]), .trim1_2(trim[7]), .trim1_3(trim[8]), .trim1_4(trim[9]),
    .trim2_0(trim[10]), .trim2_1(trim[11]), .trim2_2(trim[12]), .trim2_3(trim[13]), .trim2_4(trim[14]),
    .trim3_0(trim[15]), .trim3_1(trim[16]), .trim3_2(trim[17]), .trim3_3(trim[18]), .trim3_4(trim[19]),
    .trim4_0(trim[20]), .trim4_1(trim[21]), .trim4_2(trim[22]), .trim4_3(trim[23]), .trim4_4(trim[24]),
    .trim5_0(trim[25]), .trim5_1(trim[26]), .trim5_2(trim[27]), .trim5_3(trim[28]), .trim5_4(trim[29]),
    .trim6_0(trim[30]), .trim6_1(trim[31]), .trim6_2(trim[32]), .trim6_3(trim[33]), .trim6_4(trim[34]),
    .trim7_0(trim[35]), .trim7_1(trim[36]), .trim7_2(trim[37]), .trim7_3(trim[38]), .trim7_4(trim[39]),
    .sel0(sel[0]), .sel1(sel[1]), .sel2(sel[2]), .sel3(sel[3]), .chop(chop), .dclk(dclk)
  );

  pll_model model (
    .ref_clock(clock), .bias_en(bias_en), .pump_en(pump_en), .ring_en(ring_en), .div_en(div_en),
    .hold(hold), .preset(preset), .rstb(rstb), .band(band), .nsel(nsel), .trim(trim),
    .sel(sel), .chop(chop), .dclk(dclk), .fb(fb), .wide(wide), .dec(dec)
  );

  // checks that hold in every case

  function automatic void fail(string message);
    errors++;
    $display("check failed at cycle %0d: %s", cycles, message);
  endfunction

  always @(posedge clock) begin
    if (!ring_en && rstb) fail("rstb high while the ring is stopped");
    if (dut.state == STATE_STANDBY && (!pump_en || !hold || ring_en))
      fail("standby must stop the ring and hold the filter with pump_en high");
    if (dut.lock && (hold || dut.cal_fail)) fail("lock flag high in standby or after a failed calibration");
    if (pump_en && preset) fail("pump enabled while the preset holds ctrl");
  end

  // the counts of the search are taken with ctrl at vmid
  always @(posedge clock)
    if (dut.searching && dut.count_start && !preset_checked) begin
      preset_checked = 1'b1;
      if (model.ctrl - vmid > 1e-3 || vmid - model.ctrl > 1e-3)
        fail($sformatf("ctrl %.4f V at the first count, more than 1 mV from vmid", model.ctrl));
    end

  // bus

  task automatic write_register(int address, int value);
    @(negedge clock);
    addr = address[4:0];
    wdata = value[15:0];
    write = 1'b1;
    @(negedge clock);
    write = 1'b0;
  endtask

  task automatic read_register(int address, output int value);
    @(negedge clock);
    addr = address[4:0];
    write = 1'b0;
    @(negedge clock);
    value = rdata;
  endtask

  task automatic wait_cycles(int count);
    repeat (count) @(posedge clock);
  endtask

  task automatic wait_state(int state, int limit);
    for (int cycle = 0; cycle < limit; cycle++) begin
      @(posedge clock);
      if (dut.state == state) return;
    end
    fail($sformatf("state %0d not reached within %0d cycles", state, limit));
  endtask

  // every case ends within a fixed number of cycles
  always @(posedge clock)
    if (cycles > 320000) begin
      fail("cycle limit reached");
      $display("case %s: fail", case_name);
      $finish;
    end

  // waits for RUN or FAIL, at most limit cycles
  task automatic wait_settled(int limit, output bit settled);
    settled = 1'b0;
    for (int cycle = 0; cycle < limit; cycle++) begin
      @(posedge clock);
      if ((dut.state == STATE_RUN && dut.lock) || dut.state == STATE_FAIL) begin
        settled = 1'b1;
        return;
      end
    end
  endtask

  // expectations from the parameters

  function automatic real band_middle(int b);
    return 0.5 * (model_params::get($sformatf("f_lo_%0d", b)) + model_params::get($sformatf("f_hi_%0d", b)));
  endfunction

  function automatic int nearest_band(real target, real scale);
    int best;
    best = 0;
    for (int b = 1; b < 16; b++)
      if ((band_middle(b) * scale - target) ** 2 < (band_middle(best) * scale - target) ** 2) best = b;
    return best;
  endfunction

  // continuous trim code at which a phase crosses half
  function automatic real crossing_code(int p);
    return 16.0 + (0.5 - model_params::get($sformatf("duty_%0d", p))) / model_params::get("trim_step");
  endfunction

  task automatic start(int ratio);
    write_register(REGISTER_RATIO, ratio);
    write_register(REGISTER_CONTROL, 1);
  endtask

  task automatic check_locked(int ratio, int expected_band);
    int status, code;
    real crossing;
    read_register(REGISTER_STATUS, status);
    if (!status[0]) fail("lock flag low");
    if (status[1]) fail("calibration failure flag high");
    read_register(REGISTER_BAND, code);
    if (code != expected_band) fail($sformatf("band %0d, expected %0d", code, expected_band));
    if (model.ctrl < vlo || model.ctrl > vhi)
      fail($sformatf("ctrl %.3f V outside the window", model.ctrl));
    for (int p = 0; p < 8; p++) begin
      read_register(24 + p, code);
      crossing = crossing_code(p);
      if (crossing > 31.0) crossing = 31.0;
      if (crossing < 0.0) crossing = 0.0;
      if (code - crossing >= 1.0 || crossing - code >= 1.0)
        fail($sformatf("trim %0d is %0d, crossing at %.2f", p, code, crossing));
    end
    $display("ratio %0d band %0d ctrl %.4f V", ratio, expected_band, model.ctrl);
  endtask

  // cases

  task automatic startup(int ratio);
    bit settled;
    start(ratio);
    wait_settled(40000, settled);
    if (!settled) fail("no lock or failure within 40000 cycles");
    check_locked(ratio, nearest_band(250e6 * ratio, 1.0));
  endtask

  // target a fraction of a band step above band 10 at N = 16
  task automatic band_fraction(real fraction);
    real scale;
    bit settled;
    scale = 4e9 / (band_middle(10) + fraction * (band_middle(11) - band_middle(10)));
    model.loop.set_scale(scale);
    start(16);
    wait_settled(40000, settled);
    if (!settled) fail("no lock or failure within 40000 cycles");
    check_locked(16, fraction > 0.5 ? 11 : 10);
  endtask

  // a target just outside an end band, within the pump's compliance
  task automatic out_of_range(bit upper);
    int status;
    bit settled;
    if (upper)
      model.loop.set_scale(4e9 / (1.03 * model_params::get("f_hi_15")));
    else
      model.loop.set_scale(4e9 / (0.97 * model_params::get("f_lo_0")));
    start(16);
    wait_settled(60000, settled);
    if (!settled) fail("no failure flag within 60000 cycles");
    read_register(REGISTER_STATUS, status);
    if (!status[1]) fail("calibration failure flag low");
    if (lock_seen) fail("lock flag rose");
    $display("band %0d ctrl %.4f V failure %0d", band, model.ctrl, status[1]);
  endtask
  always @(posedge clock) begin
    if (dut.count_done && !dut.searching && dut.count == 10'd0) zero_count = 1'b1;
    if (dut.lock) lock_seen = 1'b1;
    if (dut.locked) detector_lock_seen = 1'b1;
  end

  // lock windows whose count matched, and the longest run of them
  int windows, equal_windows, equal_run, longest_run;
  always @(posedge clock)
    if (dut.count_done && !dut.searching) begin
      windows++;
      if (dut.count == 10'd16) begin
        equal_windows++;
        equal_run++;
        if (equal_run > longest_run) longest_run = equal_run;
      end else
        equal_run = 0;
    end

  // the feedback is replaced by a free clock once the loop closes
  task automatic frequency_error(real error);
    start(16);
    wait_state(STATE_CLOSE, 20000);
    lock_seen = 1'b0;
    detector_lock_seen = 1'b0;
    model.free_feedback(tref / (1.0 + error));
    windows = 0;
    equal_windows = 0;
    equal_run = 0;
    longest_run = 0;
    wait_cycles(2000);
    if (detector_lock_seen) fail("lock detector rose");
    if (lock_seen) fail("lock flag rose");
    $display("equal counts in %0d of %0d windows, %0d in a row at most", equal_windows, windows, longest_run);
  endtask

  // a leak on the filter that the pump must cancel with a 500 ps pulse every cycle
  task automatic phase_error();
    model.loop.set_leak(-model_params::get("ip_up") * 500e-12 / tref);
    start(16);
    wait_state(STATE_CLOSE, 20000);
    windows = 0;
    equal_windows = 0;
    equal_run = 0;
    longest_run = 0;
    wait_cycles(6000);
    if (detector_lock_seen) fail("lock detector rose");
    if (lock_seen) fail("lock flag rose");
    $display("equal counts in %0d of %0d windows, %0d in a row at most", equal_windows, windows, longest_run);
    $display("state %0d ctrl %.4f V", dut.state, model.ctrl);
  endtask

  task automatic stopped_feedback();
    bit settled;
    int fell;
    start(16);
    wait_settled(40000, settled);
    if (!settled || !dut.lock) fail("no lock before the feedback stops");
    model.stop_feedback();
    zero_count = 1'b0;
    fell = -1;
    for (int cycle = 0; cycle < 200; cycle++) begin
      @(posedge clock);
      if (fell < 0 && !dut.lock) fell = cycle;
      if (fell >= 0 && dut.lock) fail("lock flag rose again");
    end
    if (fell < 0) fail("lock flag stayed high for 200 cycles");
    if (!zero_count) fail("no lock window read zero after the feedback stopped");
    $display("lock fell %0d cycles after the feedback stopped", fell);
  endtask

  task automatic standby_case(int hold_cycles, bit preset_on_wake);
    bit settled;
    logic [3:0] band_before;
    logic [39:0] trim_before;
    int relock_cycles;
    start(16);
    wait_settled(40000, settled);
    if (!settled || !dut.lock) fail("no lock before standby");
    band_before = band;
    trim_before = trim;
    write_register(REGISTER_CONTROL, preset_on_wake ? 5'b10011 : 5'b00011);
    wait_cycles(8);
    if (dut.state != STATE_STANDBY) fail("standby not entered");
    if (ring_en || !hold || rstb || dut.lock) fail("ring, hold, rstb or lock wrong in standby");
    wait_cycles(hold_cycles);
    if (band != band_before || trim != trim_before) fail("codes changed in standby");
    write_register(REGISTER_CONTROL, preset_on_wake ? 5'b10001 : 5'b00001);
    relock_cycles = -1;
    for (int cycle = 0; cycle < 5000; cycle++) begin
      @(posedge clock);
      if (dut.state == STATE_SEARCH) fail("band search after standby");
      if (dut.lock) begin
        relock_cycles = cycle;
        break;
      end
    end
    if (relock_cycles < 0) fail("no lock within 5000 cycles of leaving standby");
    if (band != band_before || trim != trim_before) fail("codes changed on leaving standby");
    $display("relock after %0d cycles (%.3f us)", relock_cycles, relock_cycles * tref * 1e6);
  endtask

  // standby and back: the keeper leaves ctrl off the held voltage, and ctrl starts from there
  task automatic keeper_case();
    bit settled;
    real offset;
    start(16);
    wait_settled(40000, settled);
    if (!settled || !dut.lock) fail("no lock before standby");
    write_register(REGISTER_CONTROL, 3);
    wait_cycles(200);
    offset = model.loop.held - model.loop.ctrl;
    $display("keeper_held_v = %.6f", model.loop.held);
    $display("keeper_standby_v = %.6e", offset);
    if (offset < model.loop.keeper_at(model.loop.held) - 1e-9 || offset > model.loop.keeper_at(model.loop.held) + 1e-9)
      fail("ctrl in standby is not the held voltage less the keeper offset");
    write_register(REGISTER_CONTROL, 1);
    wait (!hold);
    #1;
    $display("keeper_step_v = %.6e", model.loop.released_step);
  endtask

  // enable cleared in the middle of the search and of the trim, then a start at another N
  task automatic restart();
    bit settled;
    start(16);
    wait_state(STATE_SEARCH, 20000);
    wait_cycles(700);
    write_register(REGISTER_CONTROL, 0);
    wait_cycles(10);
    start(14);
    wait_state(STATE_TRIM, 20000);
    wait_cycles(500);
    write_register(REGISTER_CONTROL, 0);
    wait_cycles(10);
    start(12);
    wait_settled(40000, settled);
    if (!settled) fail("no lock or failure within 40000 cycles of the last start");
    check_locked(12, nearest_band(3e9, 1.0));
  endtask

  task automatic duty_offset();
    bit settled;
    start(16);
    wait_settled(40000, settled);
    if (!settled) fail("no lock within 40000 cycles");
    check_locked(16, nearest_band(4e9, 1.0));
    $display("offset %.1f mV, codes %0d %0d %0d %0d %0d %0d %0d %0d",
             model_params::get("comparator_offset") * 1e3, trim[4:0], trim[9:5], trim[14:10],
             trim[19:15], trim[24:20], trim[29:25], trim[34:30], trim[39:35]);
  endtask

  task automatic register_case();
    int value;
    int addresses [10] = '{1, 2, 3, 4, 5, 6, 8, 11, 15, 0};
    int patterns [10] = '{14, 5, 8'hA5, 12'h5A3, 8'h3C, 12'hC35, 21, 10, 31, 5'b11100};
    int masks [10] = '{5'h1f, 4'hf, 8'hff, 12'hfff, 8'hff, 12'hfff, 5'h1f, 5'h1f, 5'h1f, 5'h1f};
    for (int index = 0; index < 10; index++) begin
      write_register(addresses[index], patterns[index]);
      read_register(addresses[index], value);
      if (value != (patterns[index] & masks[index]))
        fail($sformatf("register %0d reads %0h after %0h", addresses[index], value, patterns[index]));
    end
    write_register(REGISTER_RATIO, 13);
    read_register(REGISTER_RATIO, value);
    if (value != 14) fail($sformatf("ratio reads %0d after an invalid write, expected 14", value));
    if (nsel != 2'b01) fail("nsel not 01 for N = 14");
    write_register(REGISTER_RATIO, 12);
    if (nsel != 2'b00) fail("nsel not 00 for N = 12");
    write_register(REGISTER_RATIO, 16);
    if (nsel != 2'b10) fail("nsel not 10 for N = 16");
    // overrides reach the core
    write_register(2, 9);
    write_register(REGISTER_CONTROL, 5'b01100);
    write_register(8 + 3, 7);
    wait_cycles(2);
    if (band != 4'd9) fail("band override not applied");
    if (trim[19:15] != 5'd7) fail("trim override not applied");
    read_register(24 + 3, value);
    if (value != 7) fail("trim code 3 does not read the override");
    write_register(REGISTER_STATUS, 16'hffff);
    read_register(REGISTER_STATUS, value);
    if (value[1:0] != 2'b00) fail("status is writable");
  endtask

  // the divider's first fb rise and fall after rstb at standby exit, against the delays that the
  // parameters give for the ratio, and the fall against the next reference falling edge
  task automatic restart_timing(int ratio);
    bit settled;
    realtime released, rose, fell, due;
    real expected_rise, expected_fall;
    start(ratio);
    wait_settled(40000, settled);
    if (!settled || !dut.lock) begin
      fail("no lock before standby");
      return;
    end
    write_register(REGISTER_CONTROL, 3);
    wait_cycles(8);
    if (fb) fail("fb high while rstb holds the divider");
    write_register(REGISTER_CONTROL, 1);
    @(posedge rstb);
    released = $realtime;
    if (fb) fail("fb high at the release");
    @(posedge fb);
    rose = $realtime;
    @(negedge fb);
    fell = $realtime;
    // the reference starts low and falls at every whole period
    due = $ceil((released + 1.0) / (tref * 1e12)) * tref * 1e12;
    expected_rise = model_params::get($sformatf("restart_rise_%0d", ratio));
    expected_fall = model_params::get($sformatf("restart_fall_%0d", ratio));
    $display("restart_rise_s = %.6e", (rose - released) * 1e-12);
    $display("restart_fall_s = %.6e", (fell - released) * 1e-12);
    $display("restart_error_s = %.6e", (fell - due) * 1e-12);
    if ((rose - released) * 1e-12 - expected_rise > 5e-12 || expected_rise - (rose - released) * 1e-12 > 5e-12)
      fail($sformatf("first fb rise %.1f ps after rstb, expected %.1f ps", rose - released, expected_rise * 1e12));
    if ((fell - released) * 1e-12 - expected_fall > 5e-12 || expected_fall - (fell - released) * 1e-12 > 5e-12)
      fail($sformatf("first fb fall %.1f ps after rstb, expected %.1f ps", fell - released, expected_fall * 1e12));
  endtask

  // relock after a drifted standby, as the model bench measures it; with a drift large enough to
  // push ctrl out of the window, the band must step once and the search must not run
  task automatic relock_case(int ratio, bit preset_on_wake, real magnitude, bit expect_step);
    bit settled;
    real start_temperature, drift;
    longint left;
    logic [3:0] band_before;
    start(ratio);
    wait_settled(40000, settled);
    if (!settled || !dut.lock) begin
      fail("no lock before standby");
      return;
    end
    band_before = band;
    start_temperature = model.loop.temperature;
    // toward the nearer window end: up when ctrl is above vmid and the band slows as it warms
    drift = (model.ctrl > vmid) == (model.loop.band_frequency(band, model.ctrl, start_temperature + magnitude)
                                    < model.loop.band_frequency(band, model.ctrl, start_temperature))
            ? magnitude : -magnitude;
    // the chip is never outside the temperature range, so at its ends the drift goes inward
    if (start_temperature + drift > model_params::get("t_hot") || start_temperature + drift < model_params::get("t_cold"))
      drift = -drift;
    $display("relock_drift_c = %.1f", drift);
    write_register(REGISTER_CONTROL, preset_on_wake ? 5'b10011 : 5'b00011);
    for (int part = 1; part <= 100; part++) begin
      wait_cycles(2500);
      model.loop.set_temperature(start_temperature + drift * part / 100.0);
    end
    write_register(REGISTER_CONTROL, preset_on_wake ? 5'b10001 : 5'b00001);
    left = cycles;
    for (int cycle = 0; cycle < 20000; cycle++) begin
      @(posedge clock);
      if (dut.state == STATE_SEARCH) fail("band search after standby");
      if (dut.lock) begin
        $display("relock_s = %.6e", (cycles - left) * tref);
        $display("relock_band = %0d", band);
        if (expect_step && band != band_before + 4'd1 && band != band_before - 4'd1)
          fail($sformatf("band %0d after standby, expected one step from %0d", band, band_before));
        if (!expect_step && band != band_before)
          fail($sformatf("band %0d after standby, expected %0d", band, band_before));
        return;
      end
    end
    $display("relock_end_state = %0d", dut.state);
    $display("relock_end_band = %0d", band);
    $display("relock_end_ctrl = %.4f", model.ctrl);
    fail("no lock within 20000 cycles of leaving standby");
  endtask

  // calibrated at one end of the temperature range and carried to the other in ramp_cycles, running
  // or in standby; a lock flag low for 5000 cycles without a band step ends the case early
  task automatic drift_case(bit from_cold, bit in_standby, int ramp_cycles);
    bit settled, lost, abandoned;
    real t_from, t_to, longest;
    longint lost_at, stepped_at, left;
    int steps, losses;
    logic [3:0] band_before;
    t_from = from_cold ? model_params::get("t_cold") : model_params::get("t_hot");
    t_to = from_cold ? model_params::get("t_hot") : model_params::get("t_cold");
    model.loop.set_temperature(t_from);
    start(16);
    wait_settled(40000, settled);
    if (!settled || !dut.lock) begin
      fail("no lock at the start temperature");
      return;
    end
    $display("drift_start_band = %0d", band);
    $display("drift_start_ctrl = %.4f", model.ctrl);
    band_before = band;
    lost = 1'b0;
    abandoned = 1'b0;
    steps = 0;
    losses = 0;
    longest = -1.0;
    lost_at = 0;
    stepped_at = 0;
    if (in_standby) write_register(REGISTER_CONTROL, 5'b00011);
    for (int cycle = 1; cycle <= ramp_cycles + 20000 && !abandoned; cycle++) begin
      @(posedge clock);
      if (cycle <= ramp_cycles && cycle % 25 == 0)
        model.loop.set_temperature(t_from + (t_to - t_from) * cycle / ramp_cycles);
      if (in_standby && cycle == ramp_cycles) begin
        write_register(REGISTER_CONTROL, 5'b00001);
        left = cycles;
      end
      if (dut.state == STATE_SEARCH) fail("band search during the drift");
      if (band != band_before) begin
        steps++;
        stepped_at = cycles;
        band_before = band;
      end
      if (in_standby) begin
        if (cycle > ramp_cycles && dut.lock) begin
          longest = (cycles - left) * tref;
          break;
        end
      end else if (!dut.lock && !lost) begin
        lost = 1'b1;
        lost_at = cycles;
        if (losses == 0) begin
          $display("drift_lost_c = %.1f", model.loop.temperature);
          $display("drift_lost_ctrl = %.4f", model.ctrl);
        end
        losses++;
      end else if (lost && dut.lock) begin
        // from the last band step, or from the fall of the lock flag when the band has not moved since
        if ((cycles - (stepped_at > lost_at ? stepped_at : lost_at)) * tref > longest)
          longest = (cycles - (stepped_at > lost_at ? stepped_at : lost_at)) * tref;
        lost = 1'b0;
      end else if (lost && cycles - (stepped_at > lost_at ? stepped_at : lost_at) > 5000)
        abandoned = 1'b1;
      else if (!lost && cycle > ramp_cycles + 2000)
        break;
    end
    if (longest >= 0.0) $display("drift_relock_s = %.6e", longest);
    $display("drift_losses = %0d", losses);
    $display("drift_end_c = %.1f", model.loop.temperature);
    $display("drift_band_steps = %0d", steps);
    $display("drift_end_band = %0d", band);
    $display("drift_end_ctrl = %.4f", model.ctrl);
    $display("drift_end_state = %0d", dut.state);
    $display("drift_locked = %0d", !in_standby && losses == 0 && dut.lock);
    $display("drift_end_lock = %0d", dut.lock);
    if (!dut.lock) fail("no lock at the end of the drift");
    // locked past a window end leaves the loop no room for the next degree
    if (model.ctrl < vlo || model.ctrl > vhi)
      fail($sformatf("ctrl %.4f V outside the window at the end of the drift", model.ctrl));
  endtask

  initial begin
    int ratio, ramp;
    real scale;
    errors = 0;
    cycles = 0;
    reset_n = 1'b0;
    addr = '0;
    wdata = '0;
    write = 1'b0;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME given");
    if (!$value$plusargs("ratio=%d", ratio)) ratio = 16;
    if (!$value$plusargs("ramp=%d", ramp)) ramp = 50000;
    repeat (4) @(posedge clock);
    reset_n = 1'b1;
    repeat (4) @(posedge clock);
    // after the model's own initial block, which sets it to 1
    if ($value$plusargs("scale=%f", scale)) begin
      if (!(scale > 0.5 && scale < 2.0)) $fatal(1, "scale %f outside 0.5 to 2", scale);
      model.loop.set_scale(scale);
    end

    if (case_name == "startup") startup(ratio);
    else if (case_name == "band_06") band_fraction(0.6);
    else if (case_name == "band_09") band_fraction(0.9);
    else if (case_name == "below_band0") out_of_range(1'b0);
    else if (case_name == "above_band15") out_of_range(1'b1);
    else if (case_name == "frequency_05") frequency_error(0.005);
    else if (case_name == "frequency_1") frequency_error(0.01);
    else if (case_name == "phase_500ps") phase_error();
    else if (case_name == "stopped_feedback") stopped_feedback();
    else if (case_name == "standby") standby_case(2000, 1'b0);
    else if (case_name == "standby_preset") standby_case(2000, 1'b1);
    else if (case_name == "restart_timing") restart_timing(ratio);
    else if (case_name == "duty_offset") duty_offset();
    else if (case_name == "restart") restart();
    else if (case_name == "registers") register_case();
    else if (case_name == "keeper") keeper_case();
    else if (case_name == "relock") relock_case(ratio, 1'b0, 20.0, 1'b0);
    else if (case_name == "relock_preset") relock_case(ratio, 1'b1, 20.0, 1'b0);
    else if (case_name == "standby_step") relock_case(ratio, 1'b0, 80.0, 1'b1);
    else if (case_name == "drift_up") drift_case(1'b1, 1'b0, ramp);
    else if (case_name == "drift_down") drift_case(1'b0, 1'b0, ramp);
    else if (case_name == "drift_up_standby") drift_case(1'b1, 1'b1, ramp);
    else if (case_name == "drift_down_standby") drift_case(1'b0, 1'b1, ramp);
    else $fatal(1, "unknown case %s", case_name);

    if (model.loop.pump_before_bias != 0) fail("pump enabled before the bias wait ended");
    $display("cycles = %0d", cycles);
    $display("case %s: %s", case_name, errors == 0 ? "pass" : "fail");
    $finish;
  end

endmodule
