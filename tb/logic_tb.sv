`timescale 1ps / 1fs

module logic_tb;

  localparam real PS = 1e12;
  localparam logic [1:0] ADDR_STATUS = 2'd1;

  logic       ref_in = 1'b0;
  logic       rst_n;
  logic [1:0] reg_addr = ADDR_STATUS;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;

  logic       clk_out, clk_logic;
  logic       early, late, long;
  logic [3:0] ctrl_band, band;
  logic [7:0] ctrl_en, en;
  logic       ctrl_hold, hold;
  logic       ctrl_locked, locked, cal_fail;

  logic [3:0] open_band = 4'd8;
  logic [7:0] open_en = 8'b1000_1000;
  logic       open_hold = 1'b0;
  bit         open_loop;

  real vctrl, line_delay, cycle_t0, cycle_delay, cycle_error, cycle_vctrl, cycle_period;
  int  cycle, failures;

  guisca_ctrl control (
      .clk(clk_logic),
      .rst_n,
      .reg_addr,
      .reg_wdata,
      .reg_write,
      .reg_rdata,
      .early,
      .late,
      .long,
      .band(ctrl_band),
      .en(ctrl_en),
      .hold(ctrl_hold),
      .locked(ctrl_locked),
      .cal_fail
  );

  // clk_logic to output of the logic, as the flops and wires give it
  real        logic_delay = 0.0;
  logic [3:0] ctrl_band_out;
  logic [7:0] ctrl_en_out;
  logic       ctrl_hold_out, ctrl_locked_out;

  // sampled once at time 0 as well, so that the reset values are not lost to a race
  initial
    forever begin
      ctrl_band_out <= #(logic_delay * PS) ctrl_band;
      ctrl_en_out <= #(logic_delay * PS) ctrl_en;
      ctrl_hold_out <= #(logic_delay * PS) ctrl_hold;
      ctrl_locked_out <= #(logic_delay * PS) ctrl_locked;
      @(ctrl_band or ctrl_en or ctrl_hold or ctrl_locked);
    end

  assign band = open_loop ? open_band : ctrl_band_out;
  assign en = open_loop ? open_en : ctrl_en_out;
  assign hold = open_loop ? open_hold : ctrl_hold_out;
  assign locked = open_loop ? 1'b0 : ctrl_locked_out;

  guisca_model model (
      .ref_in,
      .clk_out,
      .clk_logic,
      .band,
      .en,
      .hold,
      .early,
      .late,
      .long,
      .locked,
      .vctrl,
      .line_delay,
      .cycle,
      .cycle_t0,
      .cycle_delay,
      .cycle_error,
      .cycle_vctrl,
      .cycle_period,
      .failures
  );

  // trace

  int    trace;
  bit    trace_clk_out;
  string trace_path;

  function automatic real now();
    return $realtime / PS;
  endfunction

  task automatic finish_run();
    print_cycles();
    $fwrite(trace, "end %.12e %0d %0d %0d %0d %0d %0d\n", now(), failures, model.lock_failures,
            model.band_failures, model.pattern_failures, model.spacing_failures, model.enable_failures);
    $fclose(trace);
    $finish;
  endtask

  // two records can complete in one time step, so they are read from the model's ring
  int printed = 0;

  task automatic print_cycles();
    int n;
    while (printed < cycle) begin
      n = printed % model.WAVES;
      $fwrite(trace, "cycle %0d %.12e %.12e %.12e %.9f %.12e\n", printed, model.rec_t0[n], model.rec_delay[n],
              model.rec_error[n], model.rec_vctrl[n], model.rec_period[n]);
      printed++;
    end
  endtask

  always @(cycle) print_cycles();

  always @(posedge clk_out) if (trace_clk_out) $fwrite(trace, "clk_out %.12e\n", now());

  // logic outputs, sampled mid-cycle and stamped with the clk_logic edge that set them
  real        clk_edge = 0.0;
  logic [7:0] status = 8'h00;
  logic [22:0] shown = 'x;

  // an unknown value is written as -1
  function automatic int known(input logic [7:0] value);
    return $isunknown(value) ? -1 : int'(value);
  endfunction

  always @(posedge clk_logic) clk_edge = now();

  always @(negedge clk_logic) begin
    if (reg_addr == ADDR_STATUS) status = reg_rdata;
    if ({band, en, hold, locked, cal_fail, status} !== shown) begin
      shown = {band, en, hold, locked, cal_fail, status};
      $fwrite(trace, "logic %.12e %0d %0d %0d %0d %0d %0d\n", clk_edge, known(band), known(en), known(hold),
              known(locked), known(cal_fail), known(status));
    end
  end

  // reference

  real period = 5e-9;
  real duty = 0.5;
  real step_period = 0.0;
  int  step_edge = -1;
  int  ref_edges = 0;

  initial begin
    #(1000);
    forever begin
      if (ref_edges == step_edge) period = step_period;
      ref_in = 1'b1;
      ref_edges++;
      #(period * duty * PS);
      ref_in = 1'b0;
      #(period * (1.0 - duty) * PS);
    end
  end

  // stimulus

  task automatic stimulus_error(input string text);
    $fatal(1, "logic_tb: stimulus line garbled: %s", text);
  endtask

  task automatic register_write(input int addr, input int data);
    @(negedge clk_logic);
    #1;
    reg_addr = addr[1:0];
    reg_wdata = data[7:0];
    reg_write = 1'b1;
    @(posedge clk_logic);
    $fwrite(trace, "write %.12e %0d %0d\n", now(), addr, data);
    #1;
    reg_write = 1'b0;
    reg_addr = ADDR_STATUS;
  endtask

  task automatic register_read(input int addr);
    @(negedge clk_logic);
    #1;
    reg_addr = addr[1:0];
    #1;
    $fwrite(trace, "read %.12e %0d %0d\n", now(), addr, known(reg_rdata));
    reg_addr = ADDR_STATUS;
  endtask

  string stimulus_path, max_text, delay_text;
  real   max_time;

  initial begin
    int fd, count, number, second;
    string text, command, word, extra;
    real value;

    open_loop = $test$plusargs("open");
    trace_clk_out = $test$plusargs("clk_out");
    if ($value$plusargs("logic_delay=%s", delay_text))
      if ($sscanf(delay_text, "%g %s", logic_delay, extra) != 1 || logic_delay < 0)
        $fatal(1, "logic_tb: +logic_delay=%s garbled", delay_text);
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "logic_tb: no +trace=FILE");
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "logic_tb: no +stimulus=FILE");
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "logic_tb: cannot write %s", trace_path);
    fd = $fopen(stimulus_path, "r");
    if (fd == 0) $fatal(1, "logic_tb: cannot open %s", stimulus_path);

    // a reset edge after time 0, which the logic's processes are sure to see
    #1;
    rst_n = 1'b0;

    while ($fgets(text, fd) != 0) begin
      command = "";
      count = $sscanf(text, "%s", command);
      if (count <= 0 || command.len() == 0 || command.substr(0, 0) == "#") continue;

      if (command == "wait") begin
        if ($sscanf(text, "%s %g %s", command, value, extra) != 2 || value < 0) stimulus_error(text);
        #(value * PS);
      end else if (command == "wait_clk") begin
        if ($sscanf(text, "%s %d %s", command, number, extra) != 2 || number < 0) stimulus_error(text);
        repeat (number) @(posedge clk_logic);
      end else if (command == "wait_locked") begin
        if ($sscanf(text, "%s %s", command, extra) != 1) stimulus_error(text);
        wait (locked === 1'b1);
        $fwrite(trace, "mark %.12e locked\n", now());
      end else if (command == "wait_unlocked") begin
        if ($sscanf(text, "%s %s", command, extra) != 1) stimulus_error(text);
        wait (locked === 1'b0);
        $fwrite(trace, "mark %.12e unlocked\n", now());
      end else if (command == "wait_lock_or_fail") begin
        if ($sscanf(text, "%s %s", command, extra) != 1) stimulus_error(text);
        wait (locked === 1'b1 || cal_fail === 1'b1);
        $fwrite(trace, "mark %.12e %s\n", now(), locked === 1'b1 ? "locked" : "cal_fail");
      end else if (command == "wait_cycles") begin
        if ($sscanf(text, "%s %d %s", command, number, extra) != 2 || number < 0) stimulus_error(text);
        wait (cycle >= number);
      end else if (command == "snapshot") begin
        if ($sscanf(text, "%s %s", command, extra) != 1) stimulus_error(text);
        $fwrite(trace, "snapshot %.12e %0d %0d %0d %0d %0d %0d\n", now(), known(band), known(en), known(hold),
                known(locked), known(cal_fail), known(reg_rdata));
      end else if (command == "period") begin
        if ($sscanf(text, "%s %g %s", command, value, extra) != 2 || value <= 0) stimulus_error(text);
        period = value;
      end else if (command == "period_from") begin
        if ($sscanf(text, "%s %d %g %s", command, number, value, extra) != 3 || value <= 0 || number < 0)
          stimulus_error(text);
        step_edge = number;
        step_period = value;
      end else if (command == "duty") begin
        if ($sscanf(text, "%s %g %s", command, value, extra) != 2 || value <= 0 || value >= 1)
          stimulus_error(text);
        duty = value;
      end else if (command == "reset") begin
        if ($sscanf(text, "%s %d %s", command, number, extra) != 2 || number < 0 || number > 1)
          stimulus_error(text);
        rst_n = number[0];
        $fwrite(trace, "reset %.12e %0d\n", now(), number);
      end else if (command == "write") begin
        if ($sscanf(text, "%s %d %d %s", command, number, second, extra) != 3) stimulus_error(text);
        if (number < 0 || number > 3 || second < 0 || second > 255) stimulus_error(text);
        register_write(number, second);
      end else if (command == "read") begin
        if ($sscanf(text, "%s %d %s", command, number, extra) != 2 || number < 0 || number > 3)
          stimulus_error(text);
        register_read(number);
      end else if (command == "band") begin
        if ($sscanf(text, "%s %d %s", command, number, extra) != 2 || number < 0 || number > 15)
          stimulus_error(text);
        open_band = number[3:0];
      end else if (command == "hold") begin
        if ($sscanf(text, "%s %d %s", command, number, extra) != 2 || number < 0 || number > 1)
          stimulus_error(text);
        open_hold = number[0];
      end else if (command == "en") begin
        if ($sscanf(text, "%s %d %s", command, number, extra) != 2 || number < 0 || number > 255)
          stimulus_error(text);
        open_en = number[7:0];
      end else if (command == "mark") begin
        if ($sscanf(text, "%s %s %s", command, word, extra) != 2) stimulus_error(text);
        $fwrite(trace, "mark %.12e %s\n", now(), word);
      end else if (command == "stop") finish_run();
      else stimulus_error(text);
    end
    $fatal(1, "logic_tb: stimulus ended without stop");
  end

  // watchdog for waits that never end
  initial begin
    if ($value$plusargs("max_time=%s", max_text)) begin
      string extra;
      if ($sscanf(max_text, "%g %s", max_time, extra) != 1 || max_time <= 0)
        $fatal(1, "logic_tb: +max_time=%s garbled", max_text);
      #(max_time * PS);
      $fwrite(trace, "timeout %.12e\n", now());
      finish_run();
    end
  end

endmodule
