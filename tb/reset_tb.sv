`timescale 1ns / 1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [1:0] reg_addr = 2'd0;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_write = 1'b0;
  logic       early = 1'b0;
  logic       late = 1'b1;
  logic       long = 1'b0;

  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [7:0] en;
  logic       hold;
  logic       locked;
  logic       cal_fail;

  guisca_ctrl dut (.*);

  always #5 clk = ~clk;

  int checks = 0;
  int failures = 0;

  task automatic expect_known(input string name, input logic [7:0] value, input string where);
    checks++;
    if ($isunknown(value)) begin
      failures++;
      $display("reset: %s = %b unknown at %t (%s)", name, value, $realtime, where);
    end
  endtask

  task automatic expect_value(input string name, input logic [7:0] value, input logic [7:0] wanted,
                              input string where);
    checks++;
    if (value !== wanted) begin
      failures++;
      $display("reset: %s = %b, expected %b, at %t (%s)", name, value, wanted, $realtime, where);
    end
  endtask

  // every output, with the read data of every address
  task automatic check_outputs(input string where);
    logic [1:0] addr_before;
    addr_before = reg_addr;
    expect_known("band", {4'h0, band}, where);
    expect_known("en", en, where);
    expect_known("hold", {7'h00, hold}, where);
    expect_known("locked", {7'h00, locked}, where);
    expect_known("cal_fail", {7'h00, cal_fail}, where);
    for (int addr = 0; addr < 4; addr++) begin
      reg_addr = addr[1:0];
      #0.1;
      expect_known($sformatf("reg_rdata[addr %0d]", addr), reg_rdata, where);
    end
    reg_addr = addr_before;
  endtask

  task automatic check_reset_values(input string where);
    expect_value("band", {4'h0, band}, 8'h08, where);
    expect_value("en", en, 8'b1000_1000, where);
    expect_value("hold", {7'h00, hold}, 8'h01, where);
    expect_value("locked", {7'h00, locked}, 8'h00, where);
    expect_value("cal_fail", {7'h00, cal_fail}, 8'h00, where);
    reg_addr = 2'd0;
    #0.1;
    expect_value("CTRL", reg_rdata, 8'h03, where);
    reg_addr = 2'd1;
    #0.1;
    expect_value("STATUS", reg_rdata, 8'h00, where);
    reg_addr = 2'd2;
    #0.1;
    expect_value("BAND", reg_rdata, 8'h08, where);
    reg_addr = 2'd0;
  endtask

  // phase sampler stand-in, changing off the clock grid
  logic [15:0] lfsr = 16'hace1;
  logic        drive_phase = 1'b0;

  always #3.7
    if (drive_phase) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      early = lfsr[0];
      late = lfsr[3] & lfsr[5];
      long = lfsr[7] & lfsr[2] & lfsr[11];
    end

  task automatic expect_state(input logic [2:0] wanted, input string where);
    reg_addr = 2'd1;
    #0.1;
    expect_value("STATUS.state", {5'b00000, reg_rdata[6:4]}, {5'b00000, wanted}, where);
    reg_addr = 2'd0;
  endtask

  task automatic run_cycles(input int count, input string where);
    repeat (count) begin
      @(negedge clk);
      check_outputs(where);
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 1);

    // assert from unknown before the first clock edge, as at power-up
    #0.5 rst_n = 1'b0;
    #0.5 check_outputs("reset asserted, before the first clock edge");

    repeat (3) begin
      @(negedge clk);
      check_outputs("reset asserted");
      check_reset_values("reset asserted");
    end

    // release between edges
    @(posedge clk);
    #3.2 rst_n = 1'b1;
    #0.5 check_outputs("just after release");
    check_reset_values("just after release");

    drive_phase = 1'b1;
    run_cycles(3, "release through the synchroniser");
    expect_state(3'd0, "idle after the synchroniser");
    run_cycles(20, "hold");
    expect_state(3'd1, "end of hold");
    run_cycles(48, "search");
    expect_state(3'd2, "search");
    run_cycles(300, "track and after");

    // assert reset mid-cycle while the sequencer runs
    @(posedge clk);
    #2.3 rst_n = 1'b0;
    #0.5 check_outputs("reset asserted while running");
    check_reset_values("reset asserted while running");
    run_cycles(3, "reset asserted while running");

    @(posedge clk);
    #6.1 rst_n = 1'b1;
    #0.5 check_outputs("second release");
    run_cycles(22, "second release through hold");
    expect_state(3'd1, "second hold");
    run_cycles(100, "second search and after");

    $display("reset_checks = %0d", checks);
    $display("reset_failures = %0d", failures);
    if (failures != 0) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
