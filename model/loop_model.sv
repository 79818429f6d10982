`timescale 1ps/1fs
module loop_model (
  input  logic       up,
  input  logic       dn,
  input  logic       bias_en,
  input  logic       pump_en,
  input  logic       ring_en,
  input  logic       div_en,
  input  logic       hold,
  input  logic       preset,
  input  logic       rstb,
  input  logic [3:0] band,
  input  logic [1:0] nsel,
  output logic       fb
);

  // the pump is stepped finely while it drives the filter, and the oscillator coarsely otherwise
  localparam real PULSE_STEP = 20e-12;
  localparam real FREE_STEP = 500e-12;

  real vdd, tref, vlo, vhi, vmid, r, c1, c2;
  real ip_up, ip_dn, ip_up_lo, ip_dn_lo, ip_up_hi, ip_dn_hi, ctrl_min, ctrl_max;
  real div_delay, droop_lo, droop_hi, preset_time, bias_time, measured_at;
  real keeper_lo, keeper_hi, rw, cw;
  real f_lo [0:15];
  real f_mid [0:15];
  real f_hi [0:15];
  real restart_rise [0:2];
  real restart_fall [0:2];

  // band tables at the measured temperatures, in rising order
  real point_t [0:3];
  real point_lo [0:3][0:15];
  real point_mid [0:3][0:15];
  real point_hi [0:3][0:15];
  int points;

  // state
  real held, ctrl, window, phase, last_time, temperature, leak, scale;
  real released_step;
  real bias_ready_at;
  logic bias_ready;
  logic applied_up, applied_dn, applied_pump, applied_hold, applied_preset, applied_running;
  logic [3:0] applied_band;
  int applied_ratio;
  real next_edge_phase;
  real first_fall_phase;
  logic next_edge_falls;
  logic first_edge;
  real edge_due;
  logic edge_value;
  event edge_scheduled;
  int pump_before_bias;

  initial begin
    vdd = model_params::get("vdd");
    tref = model_params::get("tref");
    vlo = model_params::get("vlo");
    vhi = model_params::get("vhi");
    vmid = model_params::get("vmid");
    r = model_params::get("r");
    c1 = model_params::get("c1");
    c2 = model_params::get("c2");
    ip_up = model_params::get("ip_up");
    ip_dn = model_params::get("ip_dn");
    ip_up_lo = model_params::get("ip_up_lo");
    ip_dn_lo = model_params::get("ip_dn_lo");
    ip_up_hi = model_params::get("ip_up_hi");
    ip_dn_hi = model_params::get("ip_dn_hi");
    ctrl_min = model_params::get("ctrl_min");
    ctrl_max = model_params::get("ctrl_max");
    div_delay = model_params::get("div_delay");
    droop_lo = model_params::get("droop_lo");
    droop_hi = model_params::get("droop_hi");
    preset_time = model_params::get("preset_time");
    bias_time = model_params::get("bias_time");
    measured_at = model_params::get("temperature");
    keeper_lo = model_params::get("keeper_lo");
    keeper_hi = model_params::get("keeper_hi");
    rw = model_params::get("rw");
    cw = model_params::get("cw");
    if (!(rw > 0.0 && cw > 0.0)) $fatal(1, "model: rw and cw must be positive");
    if (!(vlo < vmid && vmid < vhi)) $fatal(1, "model: vlo, vmid and vhi must rise");
    for (int b = 0; b < 16; b++) begin
      f_lo[b] = model_params::get($sformatf("f_lo_%0d", b));
      f_mid[b] = model_params::get($sformatf("f_mid_%0d", b));
      f_hi[b] = model_params::get($sformatf("f_hi_%0d", b));
    end
    for (int k = 0; k < 3; k++) begin
      restart_rise[k] = model_params::get($sformatf("restart_rise_%0d", 12 + 2 * k));
      restart_fall[k] = model_params::get($sformatf("restart_fall_%0d", 12 + 2 * k));
    end
    tables();
    temperature = measured_at;
    leak = 0.0;
    scale = 1.0;
    held = 0.0;
    ctrl = 0.0;
    window = 0.0;
    released_step = 0.0;
    phase = 0.0;
    last_time = 0.0;
    bias_ready = 1'b0;
    bias_ready_at = 0.0;
    pump_before_bias = 0;
    fb = 1'b0;
    applied_up = 1'b0;
    applied_dn = 1'b0;
    applied_pump = 1'b0;
    applied_hold = 1'b0;
    applied_preset = 1'b0;
    applied_running = 1'b0;
    applied_band = 4'd0;
    applied_ratio = 16;
    next_edge_phase = 8.0;
    first_fall_phase = 16.0;
    next_edge_falls = 1'b0;
    first_edge = 1'b1;
  end

  function automatic real now();
    return $realtime * 1e-12;
  endfunction

  function automatic real clip(real value, real low, real high);
    return value < low ? low : value > high ? high : value;
  endfunction

  // pump currents against ctrl, with the compliance ends falling to zero at the rails
  function automatic real window_current(real at_lo, real at_mid, real at_hi, real v);
    if (v <= vlo) return at_lo;
    if (v >= vhi) return at_hi;
    if (v <= vmid) return at_lo + (at_mid - at_lo) * (v - vlo) / (vmid - vlo);
    return at_mid + (at_hi - at_mid) * (v - vmid) / (vhi - vmid);
  endfunction

  function automatic real source_current(real v);
    real current;
    current = window_current(ip_up_lo, ip_up, ip_up_hi, v);
    if (v > ctrl_max) current = current * clip((vdd - v) / (vdd - ctrl_max), 0.0, 1.0);
    return current;
  endfunction

  function automatic real sink_current(real v);
    real current;
    current = window_current(ip_dn_lo, ip_dn, ip_dn_hi, v);
    if (v < ctrl_min) current = current * clip(v / ctrl_min, 0.0, 1.0);
    return current;
  endfunction

  // the corner's table and the cold, near and hot ones in rising order, a repeated temperature kept once
  task automatic tables();
    real at, swap;
    string side;
    bit repeated;
    points = 0;
    for (int k = 0; k < 4; k++) begin
      side = k == 1 ? "cold" : k == 2 ? "near" : "hot";
      at = k == 0 ? measured_at : model_params::get({"t_", side});
      repeated = 1'b0;
      for (int index = 0; index < points; index++)
        if (point_t[index] == at) repeated = 1'b1;
      if (!repeated) begin
        point_t[points] = at;
        for (int b = 0; b < 16; b++) begin
          point_lo[points][b] = k == 0 ? f_lo[b] : model_params::get($sformatf("f_lo_%s_%0d", side, b));
          point_mid[points][b] = k == 0 ? f_mid[b] : model_params::get($sformatf("f_mid_%s_%0d", side, b));
          point_hi[points][b] = k == 0 ? f_hi[b] : model_params::get($sformatf("f_hi_%s_%0d", side, b));
        end
        points++;
      end
    end
    if (points < 2) $fatal(1, "model: fewer than two temperatures in the band tables");
    for (int pass = 0; pass < points; pass++)
      for (int index = 0; index + 1 < points; index++)
        if (point_t[index] > point_t[index + 1]) begin
          swap = point_t[index];
          point_t[index] = point_t[index + 1];
          point_t[index + 1] = swap;
          for (int b = 0; b < 16; b++) begin
            swap = point_lo[index][b];
            point_lo[index][b] = point_lo[index + 1][b];
            point_lo[index + 1][b] = swap;
            swap = point_mid[index][b];
            point_mid[index][b] = point_mid[index + 1][b];
            point_mid[index + 1][b] = swap;
            swap = point_hi[index][b];
            point_hi[index][b] = point_hi[index + 1][b];
            point_hi[index + 1][b] = swap;
          end
        end
  endtask

  // piecewise linear in v through vlo, vmid and vhi, the end segments continued beyond them, and
  // linear in t between the measured temperatures and beyond the outer two
  function automatic real band_frequency(int b, real v, real t);
    int k;
    real share, low, middle, high, at;
    k = 0;
    while (k < points - 2 && t > point_t[k + 1]) k++;
    share = (t - point_t[k]) / (point_t[k + 1] - point_t[k]);
    low = point_lo[k][b] + (point_lo[k + 1][b] - point_lo[k][b]) * share;
    middle = point_mid[k][b] + (point_mid[k + 1][b] - point_mid[k][b]) * share;
    high = point_hi[k][b] + (point_hi[k + 1][b] - point_hi[k][b]) * share;
    at = clip(v, 0.0, vdd);
    if (at <= vmid) return low + (middle - low) * (at - vlo) / (vmid - vlo);
    return middle + (high - middle) * (at - vmid) / (vhi - vmid);
  endfunction

  function automatic real frequency_at(real v);
    return band_frequency(applied_band, v, temperature) * scale;
  endfunction

  function automatic real droop_at(real v);
    return droop_lo + (droop_hi - droop_lo) * (v - vlo) / (vhi - vlo);
  endfunction

  // held less ctrl while the keeper drives ctrl, the step that ctrl takes against C1 at hold release
  function automatic real keeper_at(real v);
    return keeper_lo + (keeper_hi - keeper_lo) * (v - vlo) / (vhi - vlo);
  endfunction

  // brings the filter and the oscillator phase from last_time to the present, with the
  // inputs applied since last_time
  task automatic advance();
    real span, current, total, mean, integral, charge, decay;
    real k11, k12, k21, k22, trace, det, root, rate1, rate2, decay1, decay2;
    real settled1, settled2, excess1, excess2, gain, unity, area_gain, area_unity;
    real difference1, difference2, area1, area2;
    span = now() - last_time;
    if (span <= 0.0) return;
    last_time = now();

    if (applied_preset) begin
      decay = $exp(-span * $ln(vmid / 1e-3) / preset_time);
      integral = vmid * span + (ctrl - vmid) * (preset_time / $ln(vmid / 1e-3)) * (1.0 - decay);
      ctrl = vmid + (ctrl - vmid) * decay;
      held = vmid + (held - vmid) * decay;
      window = ctrl;
    end else if (applied_hold) begin
      // the keeper drives ctrl to the held voltage less its offset, and the held voltage droops with leakage
      held = held + droop_at(held) * span;
      ctrl = held - keeper_at(held);
      window = ctrl;
      integral = ctrl * span;
    end else begin
      current = leak;
      if (applied_pump && bias_ready) begin
        if (applied_up && !applied_dn) current = current + source_current(ctrl);
        if (applied_dn && !applied_up) current = current - sink_current(ctrl);
        if (applied_up && applied_dn) current = current + source_current(ctrl) - sink_current(ctrl);
      end
      // C2 on ctrl, R to C1 and rw to the window input's cw: the mean voltage ramps with the charge,
      // and the differences ctrl - held and ctrl - window decay with the two rates of their coupling
      total = c1 + c2 + cw;
      mean = (c1 * held + c2 * ctrl + cw * window) / total;
      difference1 = ctrl - held;
      difference2 = ctrl - window;
      k11 = -(1.0 / (r * c2) + 1.0 / (r * c1));
      k12 = -1.0 / (rw * c2);
      k21 = -1.0 / (r * c2);
      k22 = -(1.0 / (rw * c2) + 1.0 / (rw * cw));
      trace = k11 + k22;
      det = k11 * k22 - k12 * k21;
      root = $sqrt(trace * trace / 4.0 - det);
      rate1 = trace / 2.0 + root;
      rate2 = trace / 2.0 - root;
      charge = current / c2;
      settled1 = -(k22 - k12) * charge / det;
      settled2 = -(k11 - k21) * charge / det;
      excess1 = difference1 - settled1;
      excess2 = difference2 - settled2;
      decay1 = $exp(rate1 * span);
      decay2 = $exp(rate2 * span);
      gain = (decay1 - decay2) / (rate1 - rate2);
      unity = (rate1 * decay2 - rate2 * decay1) / (rate1 - rate2);
      area_gain = ((decay1 - 1.0) / rate1 - (decay2 - 1.0) / rate2) / (rate1 - rate2);
      area_unity = (rate1 * (decay2 - 1.0) / rate2 - rate2 * (decay1 - 1.0) / rate1) / (rate1 - rate2);
      area1 = settled1 * span + area_gain * (k11 * excess1 + k12 * excess2) + area_unity * excess1;
      area2 = settled2 * span + area_gain * (k21 * excess1 + k22 * excess2) + area_unity * excess2;
      difference1 = settled1 + gain * (k11 * excess1 + k12 * excess2) + unity * excess1;
      difference2 = settled2 + gain * (k21 * excess1 + k22 * excess2) + unity * excess2;
      integral = mean * span + current * span * span / (2.0 * total) + (c1 * area1 + cw * area2) / total;
      mean = mean + current * span / total;
      ctrl = mean + (c1 * difference1 + cw * difference2) / total;
      held = ctrl - difference1;
      window = ctrl - difference2;
    end
    ctrl = clip(ctrl, 0.0, vdd);
    held = clip(held, 0.0, vdd);
    window = clip(window, 0.0, vdd);

    // the mean of ctrl over the span, exact while ctrl stays on one segment of the tuning curve
    if (applied_running) begin
      phase = phase + frequency_at(integral / span) * span;
      if (phase < 0.0) phase = 0.0;
    end
  endtask

  function automatic real restart_phase(bit fall);
    real delay;
    delay = fall ? restart_fall[(applied_ratio - 12) / 2] : restart_rise[(applied_ratio - 12) / 2];
    return (delay - div_delay) * applied_ratio / tref;
  endfunction

  task automatic apply();
    advance();
    applied_up = up;
    applied_dn = dn;
    applied_pump = pump_en;
    applied_hold = hold;
    applied_preset = preset;
    applied_band = band;
    applied_ratio = (nsel == 2'b00) ? 12 : (nsel == 2'b01) ? 14 : 16;
    // rstb clears div678 with fb low, and the count from that state gives its first rise and fall at
    // the delays that the div678 bench measured after the release, taken here in oscillator periods
    if (!rstb) fb = 1'b0;
    if (!(ring_en && div_en && rstb)) begin
      applied_running = 1'b0;
      phase = 0.0;
      next_edge_phase = restart_phase(1'b0);
      first_fall_phase = restart_phase(1'b1);
      next_edge_falls = 1'b0;
      first_edge = 1'b1;
    end else
      applied_running = 1'b1;
  endtask

  always @(up or dn or pump_en or hold or preset or band or nsel or ring_en or div_en or rstb)
    apply();

  // bias start
  always @(posedge bias_en) begin
    bias_ready_at = now() + bias_time;
    #(bias_time * 1e12);
    if (bias_en) begin
      apply();
      bias_ready = 1'b1;
    end
  end

  always @(negedge bias_en) begin
    apply();
    bias_ready = 1'b0;
  end

  always @(posedge pump_en)
    if (!bias_ready) pump_before_bias++;

  always @(negedge hold) begin
    advance();
    released_step = held - ctrl;
  end

  // Fine steps while the pump drives the filter. Each step reads UP and DN again, because a
  // change of both in one time step was once missed by the event list under Verilator.
  initial forever begin
    wait (up !== dn && pump_en && bias_ready && !hold && !preset);
    while (up !== dn && pump_en && !hold && !preset) begin
      #(PULSE_STEP * 1e12);
      apply();
    end
  end

  // divider edges: fb falls every N oscillator periods and rises halfway
  initial forever begin
    real step, frequency, overshoot;
    wait (ring_en && div_en && rstb);
    advance();
    frequency = frequency_at(ctrl);
    step = FREE_STEP;
    if (frequency > 0.0 && (next_edge_phase - phase) / frequency < step)
      step = (next_edge_phase - phase) / frequency;
    if (step < 1e-15) step = 1e-15;
    #(step * 1e12);
    advance();
    if (applied_running && phase >= next_edge_phase - 1e-9) begin
      frequency = frequency_at(ctrl);
      overshoot = (phase - next_edge_phase) / frequency;
      edge_due = now() - overshoot + div_delay;
      edge_value = !next_edge_falls;
      -> edge_scheduled;
      next_edge_phase = first_edge ? first_fall_phase : next_edge_phase + applied_ratio / 2.0;
      next_edge_falls = !next_edge_falls;
      first_edge = 1'b0;
    end
  end

  initial forever begin
    @(edge_scheduled);
    if (edge_due > now()) #((edge_due - now()) * 1e12);
    if (applied_running) fb = edge_value;
  end

  // bench controls
  task automatic set_temperature(real value);
    advance();
    temperature = value;
  endtask

  task automatic set_leak(real value);
    advance();
    leak = value;
  endtask

  task automatic set_scale(real value);
    advance();
    scale = value;
  endtask

  function automatic real control_voltage();
    return ctrl;
  endfunction

endmodule
