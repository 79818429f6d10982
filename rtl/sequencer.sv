module sequencer (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        standby,
  input  logic        band_override,
  input  logic        trim_override,
  input  logic        preset_on_wake,
  input  logic [3:0]  band_set,
  input  logic [7:0]  bias_wait,
  input  logic [11:0] preset_wait,
  input  logic [11:0] lock_timeout,
  input  logic        locked,
  input  logic        search_done,
  input  logic [3:0]  search_band,
  input  logic        trim_done,
  input  logic        compare_done,
  input  logic        decision,
  input  logic [3:0]  sel,
  output logic        bias_en,
  output logic        pump_en,
  output logic        ring_en,
  output logic        div_en,
  output logic        hold,
  output logic        preset,
  output logic        rstb,
  output logic        search_start,
  output logic        searching,
  output logic        trim_start,
  output logic        trimming,
  output logic        checking,
  output logic        lock_enable,
  output logic        compare_start,
  output logic [3:0]  compare_select,
  output logic        compare_chop,
  output logic        compare_settle,
  output logic [3:0]  band,
  output logic        cal_fail,
  output logic        in_window,
  output logic        lock,
  output logic [3:0]  state_code
);

  typedef enum logic [3:0] {
    OFF, BIAS, PRESET, SEARCH, CLOSE, WINDOW, STEP, TRIM, RUN, STANDBY, WAKE, FAIL
  } state_t;

  localparam logic [3:0] STEP_LIMIT = 4'd15;
  localparam logic [11:0] WAKE_CYCLES = 12'd3;
  localparam logic [11:0] WATCH_CYCLES = 12'd256;
  localparam logic [11:0] STEP_WAIT = 12'd512;

  state_t      state;
  logic [11:0] timer;
  logic [3:0]  band_code;
  logic [3:0]  steps;
  logic [1:0]  ring_age;
  logic [1:0]  check;
  logic        upper_first;
  logic [3:0]  decisions;
  logic        trimmed;
  logic        presetting;
  logic        relock;
  logic        watching;
  logic        below, above;
  logic        ring_run, div_run, started, released;

  assign state_code = state;
  assign searching = (state == SEARCH);
  assign trimming = (state == TRIM);
  assign checking = (state == WINDOW);
  assign band = band_override ? band_set : (state == SEARCH) ? search_band : band_code;
  assign lock_enable = !relock && ((state == CLOSE) || (state == WINDOW) || (state == STEP)
                                   || (state == TRIM) || (state == RUN));
  assign lock = locked && in_window && lock_enable;

  // ring, div2 and the divider's release start on the falling edge, the edge that the detector
  // compares with fb, so the first fb fall lands about one period later on a falling edge; they
  // stop on the rising edge, in the cycle that raises hold
  assign ring_en = ring_run && started;
  assign div_en = div_run && started;
  assign rstb = ring_run && released;

  // window compare: ctrl against vlo (sel 1000) and vhi (sel 1001), each in both chop states,
  // starting at the end the detector is already set to
  assign compare_select = {3'b100, check[1] ^ upper_first};
  assign compare_chop = check[0];
  assign compare_settle = (compare_select != sel);
  assign below = !decisions[0] && !decisions[1];
  assign above = decisions[2] && decisions[3];

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      ring_age <= '0;
    else if (!ring_run)
      ring_age <= '0;
    else if (ring_age != 2'd2)
      ring_age <= ring_age + 2'd1;

  always_ff @(negedge clock or negedge reset_n)
    if (!reset_n) begin
      started <= 1'b0;
      released <= 1'b0;
    end else begin
      started <= ring_run;
      released <= ring_run && ring_age == 2'd2;
    end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state <= OFF;
      timer <= '0;
      band_code <= 4'd8;
      steps <= '0;
      check <= '0;
      upper_first <= 1'b0;
      decisions <= '0;
      trimmed <= 1'b0;
      presetting <= 1'b0;
      relock <= 1'b0;
      watching <= 1'b0;
      bias_en <= 1'b0;
      pump_en <= 1'b0;
      ring_run <= 1'b0;
      div_run <= 1'b0;
      hold <= 1'b0;
      preset <= 1'b0;
      search_start <= 1'b0;
      trim_start <= 1'b0;
      compare_start <= 1'b0;
      cal_fail <= 1'b0;
      in_window <= 1'b0;
    end else begin
      search_start <= 1'b0;
      trim_start <= 1'b0;
      compare_start <= 1'b0;
      relock <= 1'b0;
      if (timer != 12'd0) timer <= timer - 12'd1;

      if (!enable) begin
        state <= OFF;
        bias_en <= 1'b0;
        pump_en <= 1'b0;
        ring_run <= 1'b0;
        div_run <= 1'b0;
        hold <= 1'b0;
        preset <= 1'b0;
        in_window <= 1'b0;
        watching <= 1'b0;
      end else if (standby && (state == RUN || (state == WINDOW && watching))) begin
        hold <= 1'b1;
        ring_run <= 1'b0;
        div_run <= 1'b0;
        in_window <= 1'b0;
        watching <= 1'b0;
        state <= STANDBY;
      end else
        case (state)
          OFF: begin
            cal_fail <= 1'b0;
            trimmed <= 1'b0;
            steps <= '0;
            bias_en <= 1'b1;
            timer <= {4'd0, bias_wait};
            state <= BIAS;
          end

          // the pump must not act before the bias has started
          BIAS:
            if (timer == 12'd0) begin
              ring_run <= 1'b1;
              div_run <= 1'b1;
              preset <= 1'b1;
              timer <= preset_wait;
              state <= PRESET;
            end

          // the counts are taken with ctrl held at vmid, so the preset must settle first
          PRESET:
            if (timer == 12'd0) begin
              if (band_override) begin
                preset <= 1'b0;
                pump_en <= 1'b1;
                timer <= lock_timeout;
                state <= CLOSE;
              end else begin
                search_start <= 1'b1;
                state <= SEARCH;
              end
            end

          SEARCH:
            if (search_done) begin
              band_code <= search_band;
              preset <= 1'b0;
              pump_en <= 1'b1;
              timer <= lock_timeout;
              state <= CLOSE;
            end

          // the lock flag of the band before a step is still high in the relock cycle, so it is
          // not taken; the detector clears it on that edge and the new band must lock afresh
          CLOSE:
            if ((locked && !relock) || timer == 12'd0) begin
              check <= '0;
              upper_first <= (sel == 4'b1001);
              compare_start <= 1'b1;
              state <= WINDOW;
            end

          WINDOW:
            if (compare_done) begin
              decisions[{check[1] ^ upper_first, check[0]}] <= decision;
              if (check != 2'd3) begin
                check <= check + 2'd1;
                compare_start <= 1'b1;
              end else
                state <= STEP;
            end

          // step the band while the settled ctrl lies outside the window
          STEP:
            if (band_override || !(below || above)) begin
              in_window <= !(below || above);
              watching <= 1'b0;
              if (trimmed || trim_override) begin
                timer <= WATCH_CYCLES;
                state <= RUN;
              end else begin
                trim_start <= 1'b1;
                state <= TRIM;
              end
            end else if ((below && band_code == 4'd0) || (above && band_code == 4'd15)
                         || steps == STEP_LIMIT) begin
              cal_fail <= 1'b1;
              state <= FAIL;
            end else begin
              band_code <= below ? band_code - 4'd1 : band_code + 4'd1;
              steps <= steps + 4'd1;
              relock <= 1'b1;
              watching <= 1'b0;
              in_window <= 1'b0;
              timer <= (lock_timeout < STEP_WAIT) ? lock_timeout : STEP_WAIT;
              state <= CLOSE;
            end

          TRIM:
            if (trim_done) begin
              trimmed <= 1'b1;
              timer <= WATCH_CYCLES;
              state <= RUN;
            end

          // the window check repeats while running, so that drift steps the band before the pump's
          // compliance ends; the lock flag stays up through a check that finds ctrl inside
          RUN:
            if (timer == 12'd0) begin
              check <= '0;
              upper_first <= (sel == 4'b1001);
              steps <= '0;
              watching <= 1'b1;
              compare_start <= 1'b1;
              state <= WINDOW;
            end

          // pump_en stays high, the pump's hold input parks it and runs the keeper
          STANDBY:
            if (!standby) begin
              ring_run <= 1'b1;
              div_run <= 1'b1;
              presetting <= 1'b0;
              timer <= WAKE_CYCLES;
              state <= WAKE;
            end

          // restart the ring and divider before the hold switch closes
          WAKE:
            if (timer == 12'd0) begin
              // the pump goes to its dummy while the preset holds ctrl, so that detector
              // pulses do not fight the preset
              if (preset_on_wake && !presetting) begin
                hold <= 1'b0;
                preset <= 1'b1;
                pump_en <= 1'b0;
                presetting <= 1'b1;
                timer <= preset_wait;
              end else begin
                hold <= 1'b0;
                preset <= 1'b0;
                pump_en <= 1'b1;
                steps <= '0;
                timer <= (lock_timeout < STEP_WAIT) ? lock_timeout : STEP_WAIT;
                state <= CLOSE;
              end
            end

          FAIL: ;

          default:
            state <= OFF;
        endcase
    end

endmodule
