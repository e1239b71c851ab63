`timescale 1ps / 1fs

module guisca_model (
    input  logic       ref_in,
    output logic       clk_out,
    output logic       clk_logic,
    input  logic [3:0] band,
    input  logic [7:0] en,
    input  logic       hold,
    output logic       early,
    output logic       late,
    output logic       long,
    input  logic       locked,
    output real        vctrl,
    output real        line_delay,
    output int         cycle,
    output real        cycle_t0,
    output real        cycle_delay,
    output real        cycle_error,
    output real        cycle_vctrl,
    output real        cycle_period,
    output int         failures
);

  localparam real PS = 1e12;
  localparam int MAX_POINTS = 64;
  localparam int BANDS = 16;
  localparam logic [7:0] EN_X1 = 8'b1000_1000;
  // the logic drops locked 8 clk_logic samples and a synchroniser after the line leaves
  // the window, about 20 reference cycles
  localparam int LOCK_GRACE_CYCLES = 40;
  localparam real LOCK_WINDOWS = 4.0;
  localparam int REPORTED = 10;

  // parameters from the file
  real vdd, vfast, cloop, overlap, window, ref_delay, div_delay;
  real detector, pulse, combiner, retime, pfd_release;
  real line_lag = 0.0;
  real line_slow_lag = 0.0;
  real line_slow_share = 0.0;
  real pump_lag = 0.0;
  real pump_coupling = 0.0;
  int  points;
  real vpoint[MAX_POINTS];
  real delay_table[BANDS * MAX_POINTS];
  real high_gap[BANDS];
  real iup[MAX_POINTS];
  real idn[MAX_POINTS];

  function automatic real now();
    return $realtime / PS;
  endfunction

  // parameter file

  string params_path;
  int    params_line;

  task automatic garbled(input string text);
    $fatal(1, "guisca_model: %s line %0d garbled: %s", params_path, params_line, text);
  endtask

  function automatic bit finite(input real value);
    return value == value && value < 1e30 && value > -1e30;
  endfunction

  task automatic scalar(input string text, output real value, inout int seen);
    string key, extra;
    if ($sscanf(text, "%s %g %s", key, value, extra) != 2 || !finite(value)) garbled(text);
    if (seen != 0) $fatal(1, "guisca_model: %s line %0d repeats %s", params_path, params_line, key);
    seen = 1;
  endtask

  task automatic indexed(input string text, input int limit, output int index, output real value);
    string key, extra;
    if ($sscanf(text, "%s %d %g %s", key, index, value, extra) != 3 || !finite(value)) garbled(text);
    if (index < 0 || index >= limit) garbled(text);
  endtask

  task automatic read_params();
    int fd, count, item, band_code, index;
    int seen_vdd, seen_vfast, seen_points, seen_cloop, seen_overlap, seen_window;
    int seen_ref_delay, seen_div_delay, seen_detector, seen_pulse, seen_combiner, seen_retime;
    int seen_release;
    int seen_line_lag, seen_slow_lag, seen_slow_share;
    int seen_pump_lag, seen_pump_coupling;
    int seen_end;
    bit seen_vpoint[MAX_POINTS];
    bit seen_delay[BANDS * MAX_POINTS];
    bit seen_gap[BANDS];
    bit seen_iup[MAX_POINTS];
    bit seen_idn[MAX_POINTS];
    string text, key, extra;
    real value;

    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "guisca_model: no parameter file (+params=FILE)");
    fd = $fopen(params_path, "r");
    if (fd == 0) $fatal(1, "guisca_model: cannot open %s", params_path);

    {seen_vdd, seen_vfast, seen_points, seen_cloop, seen_overlap, seen_window} = 0;
    {seen_ref_delay, seen_div_delay, seen_detector, seen_pulse, seen_combiner, seen_retime} = 0;
    seen_release = 0;
    {seen_line_lag, seen_slow_lag, seen_slow_share} = 0;
    {seen_pump_lag, seen_pump_coupling} = 0;
    seen_end = 0;
    for (int i = 0; i < MAX_POINTS; i++) begin
      seen_vpoint[i] = 0;
      seen_iup[i] = 0;
      seen_idn[i] = 0;
    end
    for (int i = 0; i < BANDS * MAX_POINTS; i++) seen_delay[i] = 0;
    for (int b = 0; b < BANDS; b++) seen_gap[b] = 0;
    params_line = 0;

    while ($fgets(text, fd) != 0) begin
      params_line++;
      key = "";
      count = $sscanf(text, "%s", key);
      if (count <= 0 || key.len() == 0) continue;
      if (key.substr(0, 0) == "#") continue;
      if (seen_end != 0) garbled(text);

      if (key == "vdd") scalar(text, vdd, seen_vdd);
      else if (key == "vfast") scalar(text, vfast, seen_vfast);
      else if (key == "cloop") scalar(text, cloop, seen_cloop);
      else if (key == "overlap") scalar(text, overlap, seen_overlap);
      else if (key == "window") scalar(text, window, seen_window);
      else if (key == "ref_delay") scalar(text, ref_delay, seen_ref_delay);
      else if (key == "div_delay") scalar(text, div_delay, seen_div_delay);
      else if (key == "detector") scalar(text, detector, seen_detector);
      else if (key == "pulse") scalar(text, pulse, seen_pulse);
      else if (key == "combiner") scalar(text, combiner, seen_combiner);
      else if (key == "retime") scalar(text, retime, seen_retime);
      else if (key == "release") scalar(text, pfd_release, seen_release);
      else if (key == "line_lag") scalar(text, line_lag, seen_line_lag);
      else if (key == "line_slow_lag") scalar(text, line_slow_lag, seen_slow_lag);
      else if (key == "line_slow_share") scalar(text, line_slow_share, seen_slow_share);
      else if (key == "pump_lag") scalar(text, pump_lag, seen_pump_lag);
      else if (key == "pump_coupling") scalar(text, pump_coupling, seen_pump_coupling);
      else if (key == "points") begin
        if ($sscanf(text, "%s %d %s", key, item, extra) != 2) garbled(text);
        if (seen_points != 0 || item < 3 || item > MAX_POINTS) garbled(text);
        seen_points = 1;
        points = item;
      end else if (key == "vctrl") begin
        indexed(text, MAX_POINTS, index, value);
        if (seen_vpoint[index]) garbled(text);
        seen_vpoint[index] = 1;
        vpoint[index] = value;
      end else if (key == "iup") begin
        indexed(text, MAX_POINTS, index, value);
        if (seen_iup[index] || value < 0) garbled(text);
        seen_iup[index] = 1;
        iup[index] = value;
      end else if (key == "idn") begin
        indexed(text, MAX_POINTS, index, value);
        if (seen_idn[index] || value < 0) garbled(text);
        seen_idn[index] = 1;
        idn[index] = value;
      end else if (key == "high_gap") begin
        indexed(text, BANDS, band_code, value);
        if (seen_gap[band_code]) garbled(text);
        seen_gap[band_code] = 1;
        high_gap[band_code] = value;
      end else if (key == "delay") begin
        if ($sscanf(text, "%s %d %d %g %s", key, band_code, index, value, extra) != 4) garbled(text);
        if (!finite(value) || value <= 0) garbled(text);
        if (band_code < 0 || band_code >= BANDS || index < 0 || index >= MAX_POINTS) garbled(text);
        if (seen_delay[band_code*MAX_POINTS+index]) garbled(text);
        seen_delay[band_code*MAX_POINTS+index] = 1;
        delay_table[band_code*MAX_POINTS+index] = value;
      end else if (key == "end") begin
        if ($sscanf(text, "%s %s", key, extra) != 1) garbled(text);
        seen_end = 1;
      end else $fatal(1, "guisca_model: %s line %0d: unknown key %s", params_path, params_line, key);
    end
    $fclose(fd);

    // completeness
    if (seen_end == 0) $fatal(1, "guisca_model: %s has no end line", params_path);
    if (seen_vdd == 0) $fatal(1, "guisca_model: %s has no vdd", params_path);
    if (seen_vfast == 0) $fatal(1, "guisca_model: %s has no vfast", params_path);
    if (seen_points == 0) $fatal(1, "guisca_model: %s has no points", params_path);
    if (seen_cloop == 0) $fatal(1, "guisca_model: %s has no cloop", params_path);
    if (seen_overlap == 0) $fatal(1, "guisca_model: %s has no overlap", params_path);
    if (seen_window == 0) $fatal(1, "guisca_model: %s has no window", params_path);
    if (seen_ref_delay == 0) $fatal(1, "guisca_model: %s has no ref_delay", params_path);
    if (seen_div_delay == 0) $fatal(1, "guisca_model: %s has no div_delay", params_path);
    if (seen_detector == 0) $fatal(1, "guisca_model: %s has no detector", params_path);
    if (seen_pulse == 0) $fatal(1, "guisca_model: %s has no pulse", params_path);
    if (seen_combiner == 0) $fatal(1, "guisca_model: %s has no combiner", params_path);
    if (seen_retime == 0) $fatal(1, "guisca_model: %s has no retime", params_path);
    if (seen_release == 0) $fatal(1, "guisca_model: %s has no release", params_path);
    // without the three lag keys the stages see vctrl at once
    if (seen_line_lag + seen_slow_lag + seen_slow_share != 0 && seen_line_lag + seen_slow_lag + seen_slow_share != 3)
      $fatal(1, "guisca_model: %s needs line_lag, line_slow_lag and line_slow_share together", params_path);
    // without the two pump keys each transfer's charge is the currents' alone
    if (seen_pump_lag != seen_pump_coupling)
      $fatal(1, "guisca_model: %s needs pump_lag and pump_coupling together", params_path);
    for (int i = 0; i < MAX_POINTS; i++) begin
      if ((i < points) != seen_vpoint[i])
        $fatal(1, "guisca_model: %s vctrl %0d missing or beyond points", params_path, i);
      if ((i < points) != seen_iup[i])
        $fatal(1, "guisca_model: %s iup %0d missing or beyond points", params_path, i);
      if ((i < points) != seen_idn[i])
        $fatal(1, "guisca_model: %s idn %0d missing or beyond points", params_path, i);
      for (int b = 0; b < BANDS; b++)
        if ((i < points) != seen_delay[b*MAX_POINTS+i])
          $fatal(1, "guisca_model: %s delay %0d %0d missing or beyond points", params_path, b, i);
    end
    for (int b = 0; b < BANDS; b++)
      if (!seen_gap[b]) $fatal(1, "guisca_model: %s has no high_gap %0d", params_path, b);

    // values
    for (int i = 1; i < points; i++)
      if (vpoint[i] <= vpoint[i-1]) $fatal(1, "guisca_model: %s vctrl points not ascending at %0d", params_path, i);
    if (vdd <= 0) $fatal(1, "guisca_model: %s vdd %g", params_path, vdd);
    if (vfast < vpoint[0] || vfast + 0.1 > vpoint[points-1] + 1e-9)
      $fatal(1, "guisca_model: %s vctrl points do not span vfast to vfast + 0.1 V", params_path);
    if (cloop <= 0 || window <= 0 || pulse <= 0)
      $fatal(1, "guisca_model: %s cloop, window and pulse must be positive", params_path);
    if (overlap < 0 || ref_delay < 0 || div_delay < 0 || detector < 0 || combiner < 0 || retime < 0 ||
        pfd_release < 0)
      $fatal(1, "guisca_model: %s negative delay", params_path);
    if (line_lag < 0 || line_slow_lag < line_lag || line_slow_share < 0 || line_slow_share > 1)
      $fatal(1, "guisca_model: %s line lags out of order or slow share outside 0 to 1", params_path);
    if (pump_lag < 0 || (pump_lag == 0) != (pump_coupling == 0))
      $fatal(1, "guisca_model: %s pump_lag negative, or 0 with a pump_coupling", params_path);
  endtask

  // tables

  function automatic int segment(input real v);
    if (v < vpoint[0] || v > vpoint[points-1])
      $fatal(1, "guisca_model: vctrl %g V outside the table (%g to %g V)", v, vpoint[0], vpoint[points-1]);
    for (int i = 0; i < points - 2; i++)
      if (v <= vpoint[i+1]) return i;
    return points - 2;
  endfunction

  function automatic real interpolate(input real low, input real high, input int i, input real v);
    return low + (high - low) * (v - vpoint[i]) / (vpoint[i+1] - vpoint[i]);
  endfunction

  function automatic real delay_at(input int b, input real v);
    int i = segment(v);
    return interpolate(delay_table[b*MAX_POINTS+i], delay_table[b*MAX_POINTS+i+1], i, v);
  endfunction

  function automatic real up_current(input real v);
    int i = segment(v);
    return interpolate(iup[i], iup[i+1], i, v);
  endfunction

  function automatic real down_current(input real v);
    int i = segment(v);
    return interpolate(idn[i], idn[i+1], i, v);
  endfunction

  // line bias and pump
  // The stages see vctrl through the bias of their current sources, which follows it as two
  // first-order lags in parallel, and the pump's charge departs from its currents' in
  // proportion to how far a copy of vctrl through a third lag trails it. Each gap holds how far
  // its lag stood from vctrl at gap_time. vctrl moves only in steps, so between them the gaps
  // decay exactly.

  real gap_fast = 0.0;
  real gap_slow = 0.0;
  real gap_pump = 0.0;
  real gap_time = 0.0;

  function automatic real decayed(input real gap, input real tau, input real span);
    return tau > 0 ? gap * $exp(-span / tau) : 0.0;
  endfunction

  function automatic real stage_bias();
    real span = now() - gap_time;
    return vctrl + (1 - line_slow_share) * decayed(gap_fast, line_lag, span)
           + line_slow_share * decayed(gap_slow, line_slow_lag, span);
  endfunction

  function automatic real pump_charge();
    return -pump_coupling * decayed(gap_pump, pump_lag, now() - gap_time);
  endfunction

  task automatic move_vctrl(input real value);
    real span = now() - gap_time;
    gap_fast = decayed(gap_fast, line_lag, span) + vctrl - value;
    gap_slow = decayed(gap_slow, line_slow_lag, span) + vctrl - value;
    gap_pump = decayed(gap_pump, pump_lag, span) + vctrl - value;
    gap_time = now();
    vctrl = value;
  endtask

  // checks

  int lock_failures = 0;
  int band_failures = 0;
  int pattern_failures = 0;
  int spacing_failures = 0;
  int enable_failures = 0;

  assign failures = lock_failures + band_failures + pattern_failures + spacing_failures + enable_failures;

  // initial state

  string vctrl_text;
  real   vctrl_start;

  initial begin
    read_params();
    vctrl = vfast;
    if ($value$plusargs("vctrl_start=%s", vctrl_text)) begin
      string extra;
      if ($sscanf(vctrl_text, "%g %s", vctrl_start, extra) != 1 || !finite(vctrl_start))
        $fatal(1, "guisca_model: +vctrl_start=%s garbled", vctrl_text);
      void'(segment(vctrl_start));
      vctrl = vctrl_start;
    end
    line_delay = 0.0;
  end

  // reference buffer and divider

  logic t0 = 1'b0;
  logic divider = 1'b0;

  initial clk_logic = 1'b0;

  always @(ref_in) t0 <= #(ref_delay * PS) ref_in;

  always @(posedge ref_in) begin
    divider = !divider;
    clk_logic <= #(div_delay * PS) divider;
  end

  // delay line
  // Each stage delays an edge by an eighth of the line delay at the band and vctrl of the
  // moment the edge enters it. A pump correction lands just after t0, while the wave is in
  // the line, and most of the stages see it.

  localparam int WAVES = 64;

  logic [8:1] tap = '0;
  logic [3:0] band_used = 4'd8;

  function automatic real stage_delay(input logic rising);
    real stage = delay_at(band_used, stage_bias()) / 8;
    return rising ? stage : stage + high_gap[band_used] / 8;
  endfunction

  always @(band) if (!$isunknown(band)) band_used = band;

  always @(t0) tap[1] <= #(stage_delay(t0) * PS) t0;

  for (genvar k = 2; k <= 8; k++) begin : stage
    always @(tap[k-1]) tap[k] <= #(stage_delay(tap[k-1]) * PS) tap[k-1];
  end

  // cycle records, t8 of each wave against the next t0
  real rec_t0[WAVES];
  real rec_delay[WAVES];
  real rec_error[WAVES];
  real rec_vctrl[WAVES];
  real rec_period[WAVES];
  real wave_t0[WAVES];
  real wave_t8[WAVES];
  real wave_vctrl[WAVES];
  int  t0_count = 0;
  int  t8_count = 0;
  int  off_cycles = 0;

  initial cycle = 0;

  function automatic bit off_period(input real delay, input real period);
    return delay - period > LOCK_WINDOWS * window || period - delay > LOCK_WINDOWS * window;
  endfunction

  task automatic record();
    int n, next;
    while (cycle < t8_count && cycle + 1 < t0_count) begin
      n = cycle % WAVES;
      next = (cycle + 1) % WAVES;
      cycle_t0 = wave_t0[n];
      cycle_delay = wave_t8[n] - wave_t0[n];
      cycle_error = wave_t8[n] - wave_t0[next];
      cycle_vctrl = wave_vctrl[n];
      cycle_period = wave_t0[next] - wave_t0[n];
      rec_t0[n] = cycle_t0;
      rec_delay[n] = cycle_delay;
      rec_error[n] = cycle_error;
      rec_vctrl[n] = cycle_vctrl;
      rec_period[n] = cycle_period;

      if (locked === 1'b1 && off_period(cycle_delay, cycle_period)) begin
        off_cycles++;
        if (off_cycles == LOCK_GRACE_CYCLES) begin
          lock_failures++;
          if (lock_failures <= REPORTED)
            $error("guisca_model: locked with the line %.1f ps against a period of %.1f ps",
                   cycle_delay * 1e12, cycle_period * 1e12);
        end
      end else off_cycles = 0;

      cycle = cycle + 1;
    end
  endtask

  always @(posedge t0) begin
    if ($isunknown(band)) begin
      band_failures++;
      if (band_failures <= REPORTED) $error("guisca_model: band %b unknown at a t0 edge", band);
    end
    if (hold === 1'b1) move_vctrl(vfast);
    wave_t0[t0_count % WAVES] = now();
    wave_vctrl[t0_count % WAVES] = vctrl;
    line_delay = delay_at(band_used, stage_bias());
    t0_count++;
    record();
  end

  always @(posedge tap[8]) begin
    wave_t8[t8_count % WAVES] = now();
    t8_count++;
    record();
  end

  always @(posedge locked)
    if (cycle > 0 && off_period(cycle_delay, cycle_period)) begin
      lock_failures++;
      if (lock_failures <= REPORTED)
        $error("guisca_model: lock declared with the line %.1f ps against a period of %.1f ps",
               cycle_delay * 1e12, cycle_period * 1e12);
    end

  // pfd, pump and loop capacitor

  logic hold_sync = 1'b1;
  logic up = 1'b0;
  logic dn = 1'b0;
  real  up_start, dn_start;

  // the enable lands a release delay after the t0 edge, so a t8 edge of the cycle before
  // that arrives within it is not compared
  always @(posedge t0)
    if (hold === 1'b0 && hold_sync) begin
      #(pfd_release * PS);
      if (hold === 1'b0) hold_sync = 1'b0;
    end

  always @(posedge hold) begin
    hold_sync = 1'b1;
    up = 1'b0;
    dn = 1'b0;
    move_vctrl(vfast);
  end

  always @(posedge t0)
    if (!hold_sync && !up) begin
      up = 1'b1;
      up_start = now();
    end

  always @(posedge tap[8])
    if (!hold_sync && !dn) begin
      dn = 1'b1;
      dn_start = now();
    end

  always @(posedge (up & dn)) begin
    real charge, moved;
    #(overlap * PS);
    if (up && dn && !hold_sync) begin
      charge = up_current(vctrl) * (now() - up_start) - down_current(vctrl) * (now() - dn_start) + pump_charge();
      moved = vctrl + charge / cloop;
      if (moved < 0.0) moved = 0.0;
      if (moved > vdd) moved = vdd;
      move_vctrl(moved);
    end
    up = 1'b0;
    dn = 1'b0;
  end

  // phase sampler

  logic t0_late = 1'b0;
  logic t8_late = 1'b0;
  logic t8_seen = 1'b0;
  logic t0_seen = 1'b0;
  logic div_t2 = 1'b0;
  logic div_t2_carried = 1'b0;
  logic div_t2_moved = 1'b0;
  logic div_t7 = 1'b0;

  initial {early, late, long} = 3'b000;

  always @(t0) t0_late <= #(window * PS) t0;
  always @(tap[8]) t8_late <= #(window * PS) tap[8];

  always @(posedge t0_late) t8_seen <= tap[8];
  always @(posedge t8_late) t0_seen <= t0;

  always @(posedge t0) begin
    early <= !t0_seen;
    late <= t0_seen && !t8_seen;
  end

  always @(posedge tap[2]) div_t2 <= clk_logic;
  always @(posedge tap[5]) div_t2_carried <= div_t2;

  always @(posedge tap[7]) begin
    div_t7 <= clk_logic;
    div_t2_moved <= div_t2_carried;
    long <= div_t7 ^ div_t2_moved;
  end

  // enable retiming

  logic [8:1] en_stage = EN_X1;
  logic [8:1] en_tap = EN_X1;

  always @(posedge tap[6]) begin
    en_stage <= en;
    for (int k = 1; k <= 4; k++) en_tap[k] <= #(retime * PS) en[k-1];
  end

  always @(posedge tap[2])
    for (int k = 5; k <= 8; k++) en_tap[k] <= #(retime * PS) en_stage[k];

  always @(negedge clk_logic)
    if (locked !== 1'b1 && en !== EN_X1) begin
      pattern_failures++;
      if (pattern_failures <= REPORTED) $error("guisca_model: en %b outside LOCKED", en);
    end

  // detectors, combiner and toggle latch

  logic toggle = 1'b0;
  real  pulse_end = -1.0;
  real  last_start = -1.0;
  real  tap_rise[8:1];
  real  en_change[8:1];

  initial begin
    clk_out = 1'b0;
    for (int k = 1; k <= 8; k++) begin
      tap_rise[k] = -1.0;
      en_change[k] = -1.0;
    end
  end

  task automatic detect(input int k);
    real start = now() + detector;
    if (last_start >= 0 && start - last_start < 2 * pulse) begin
      spacing_failures++;
      if (spacing_failures <= REPORTED)
        $error("guisca_model: tap %0d pulse %.1f ps after the previous one", k, (start - last_start) * 1e12);
    end
    if (start >= pulse_end) begin
      toggle = !toggle;
      clk_out <= #((detector + combiner) * PS) toggle;
    end
    if (start + pulse > pulse_end) pulse_end = start + pulse;
    last_start = start;
  endtask

  task automatic enable_near_edge(input int k, input real rise, input real change);
    if (rise >= 0 && change >= 0 && change - rise < detector + pulse && rise - change < detector + pulse) begin
      enable_failures++;
      if (enable_failures <= REPORTED)
        $error("guisca_model: enable of tap %0d moved %.1f ps from its edge", k, (change - rise) * 1e12);
    end
  endtask

  for (genvar k = 1; k <= 8; k++) begin : detector_tap
    always @(posedge tap[k]) begin
      tap_rise[k] = now();
      enable_near_edge(k, tap_rise[k], en_change[k]);
      if (en_tap[k]) detect(k);
    end

    always @(en_tap[k]) begin
      en_change[k] = now();
      enable_near_edge(k, tap_rise[k], en_change[k]);
    end
  end

endmodule
