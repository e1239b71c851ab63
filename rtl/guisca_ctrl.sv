`timescale 1ns / 1ps

module guisca_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    input  logic       early,
    input  logic       late,
    // long is the architecture's port name and also a C++ keyword
    /* verilator lint_off SYMRSVDWORD */
    input  logic       long,
    /* verilator lint_on SYMRSVDWORD */
    output logic [3:0] band,
    output logic [7:0] en,
    output logic       hold,
    output logic       locked,
    output logic       cal_fail
);

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    HOLD   = 3'd1,
    SEARCH = 3'd2,
    TRACK  = 3'd3,
    LOCKED = 3'd4,
    FAIL   = 3'd5
  } state_t;

  localparam logic [1:0] ADDR_CTRL = 2'd0;
  localparam logic [1:0] ADDR_STATUS = 2'd1;
  localparam logic [1:0] ADDR_BAND = 2'd2;

  localparam logic [1:0] RATIO_X1 = 2'd0;
  localparam logic [1:0] RATIO_X2 = 2'd1;
  localparam logic [1:0] RATIO_X4 = 2'd2;
  localparam logic [1:0] RATIO_REFUSED = 2'd3;

  localparam logic [7:0] EN_X1 = 8'b1000_1000;
  localparam logic [7:0] EN_X2 = 8'b1010_1010;
  localparam logic [7:0] EN_X4 = 8'b1111_1111;

  localparam logic [3:0] FIRST_TRIAL = 4'b1000;
  localparam logic [3:0] DEFAULT_FORCED_BAND = 4'd8;

  // timer values are the last cycle of each interval
  localparam logic [7:0] HOLD_END = 8'd19;
  localparam logic [7:0] TRACK_END = 8'd199;

  // a new band shows at the sampler within two reference cycles (one clk
  // cycle) and its decisions need two more clk cycles through the
  // synchroniser, so the first four cycles of a step, one spare, are not counted
  localparam logic [7:0] SETTLE_CYCLES = 8'd4;
  localparam logic [7:0] STEP_END = 8'd11;
  localparam logic [3:0] MAJORITY = 4'd5;

  localparam logic [5:0] LOCK_SAMPLES = 6'd32;
  localparam logic [5:0] LOSS_SAMPLES = 6'd8;

  // reset synchroniser
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // phase sampler synchronisers
  logic [2:0] phase_meta;
  logic [2:0] phase_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase_meta <= 3'b000;
      phase_sync <= 3'b000;
    end else begin
      phase_meta <= {long, late, early};
      phase_sync <= phase_meta;
    end

  logic in_window;
  logic late_decision;

  assign in_window = phase_sync == 3'b000;
  assign late_decision = phase_sync[1] | phase_sync[2];

  // registers
  logic       run;
  logic       auto_relock;
  logic [1:0] ratio;
  logic       band_force;
  logic [3:0] forced_band;
  logic       lost;
  logic       bad_write;
  state_t     state;

  logic write_ctrl;
  logic write_status;
  logic write_band;
  logic ratio_refused;

  assign write_ctrl = reg_write && reg_addr == ADDR_CTRL;
  assign write_status = reg_write && reg_addr == ADDR_STATUS;
  assign write_band = reg_write && reg_addr == ADDR_BAND;
  assign ratio_refused = write_ctrl && reg_wdata[3:2] == RATIO_REFUSED;

  logic       run_next;
  logic       auto_relock_next;
  logic [1:0] ratio_next;
  logic       band_force_next;
  logic [3:0] forced_band_next;
  logic       restart;

  assign run_next = write_ctrl ? reg_wdata[0] : run;
  assign auto_relock_next = write_ctrl ? reg_wdata[1] : auto_relock;
  assign ratio_next = write_ctrl && !ratio_refused ? reg_wdata[3:2] : ratio;
  assign band_force_next = write_ctrl ? reg_wdata[4] : band_force;
  assign forced_band_next = write_band ? reg_wdata[3:0] : forced_band;
  assign restart = (write_ctrl && reg_wdata[4] != band_force) || (write_band && band_force);

  // reserved data bits, read by no register
  logic unused_wdata;
  assign unused_wdata = &{1'b0, reg_wdata[7:5]};

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {3'b000, band_force, ratio, auto_relock, run};
      ADDR_STATUS: reg_rdata = {1'b0, state, bad_write, lost, cal_fail, locked};
      ADDR_BAND:   reg_rdata = {4'b0000, band};
      default:     reg_rdata = 8'h00;
    endcase
  end

  // sequencer
  logic [7:0] timer;
  logic [3:0] tally;
  logic [1:0] step_bit;
  logic       last_step;
  logic [5:0] run_length;
  logic       relock_used;

  state_t     state_next;
  logic [3:0] band_next;
  logic [7:0] timer_next;
  logic [3:0] tally_next;
  logic [1:0] step_bit_next;
  logic       last_step_next;
  logic [5:0] run_length_next;
  logic       relock_used_next;
  logic       enter_hold;
  logic       fail_event;
  logic       loss_event;

  logic [3:0] trial_bit;
  logic [3:0] kept_band;
  logic       step_late;

  assign trial_bit = 4'b0001 << step_bit;
  assign step_late = tally + {3'b000, late_decision} >= MAJORITY;
  assign kept_band = step_late ? band & ~trial_bit : band;

  always_comb begin
    state_next = state;
    band_next = band;
    timer_next = timer;
    tally_next = tally;
    step_bit_next = step_bit;
    last_step_next = last_step;
    run_length_next = run_length;
    relock_used_next = relock_used;
    enter_hold = 1'b0;
    fail_event = 1'b0;
    loss_event = 1'b0;

    case (state)
      IDLE: enter_hold = 1'b1;

      HOLD: begin
        timer_next = timer + 8'd1;
        if (timer == HOLD_END) begin
          timer_next = 8'd0;
          run_length_next = 6'd0;
          if (band_force) begin
            state_next = TRACK;
          end else begin
            state_next = SEARCH;
            band_next = FIRST_TRIAL;
            tally_next = 4'd0;
            step_bit_next = 2'd3;
            last_step_next = 1'b0;
          end
        end
      end

      SEARCH: begin
        timer_next = timer + 8'd1;
        if (timer >= SETTLE_CYCLES) tally_next = tally + {3'b000, late_decision};
        if (timer == STEP_END) begin
          timer_next = 8'd0;
          tally_next = 4'd0;
          if (last_step) begin
            if (step_late) begin
              state_next = FAIL;
              fail_event = 1'b1;
            end else begin
              state_next = TRACK;
              run_length_next = 6'd0;
            end
          end else if (step_bit != 2'd0) begin
            step_bit_next = step_bit - 2'd1;
            band_next = kept_band | (trial_bit >> 1);
          end else if (kept_band == 4'd0) begin
            // every step read late: decide band 0 itself
            last_step_next = 1'b1;
            band_next = 4'd0;
          end else begin
            state_next = TRACK;
            band_next = kept_band;
            run_length_next = 6'd0;
          end
        end
      end

      TRACK: begin
        timer_next = timer + 8'd1;
        run_length_next = in_window ? run_length + 6'd1 : 6'd0;
        if (run_length_next == LOCK_SAMPLES) begin
          state_next = LOCKED;
          run_length_next = 6'd0;
          relock_used_next = 1'b0;
        end else if (timer == TRACK_END) begin
          if (auto_relock && !relock_used) begin
            enter_hold = 1'b1;
          end else begin
            state_next = FAIL;
            fail_event = 1'b1;
          end
        end
      end

      LOCKED: begin
        run_length_next = in_window ? 6'd0 : run_length + 6'd1;
        if (run_length_next == LOSS_SAMPLES) begin
          loss_event = 1'b1;
          run_length_next = 6'd0;
          if (auto_relock) begin
            enter_hold = 1'b1;
          end else begin
            state_next = TRACK;
            timer_next = 8'd0;
          end
        end
      end

      default: ;
    endcase

    if (restart) enter_hold = 1'b1;

    if (!run_next) begin
      state_next = IDLE;
      enter_hold = 1'b0;
    end else if (enter_hold) begin
      state_next = HOLD;
      timer_next = 8'd0;
      band_next = band_force_next ? forced_band_next : FIRST_TRIAL;
      relock_used_next = state == TRACK && !restart;
    end
  end

  logic [7:0] en_next;

  always_comb begin
    en_next = EN_X1;
    if (state_next == LOCKED) begin
      case (ratio_next)
        RATIO_X2: en_next = EN_X2;
        RATIO_X4: en_next = EN_X4;
        default:  en_next = EN_X1;
      endcase
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      run <= 1'b1;
      auto_relock <= 1'b1;
      ratio <= RATIO_X1;
      band_force <= 1'b0;
      forced_band <= DEFAULT_FORCED_BAND;
      lost <= 1'b0;
      bad_write <= 1'b0;
    end else begin
      run <= run_next;
      auto_relock <= auto_relock_next;
      ratio <= ratio_next;
      band_force <= band_force_next;
      forced_band <= forced_band_next;
      lost <= loss_event || lost && !(write_status && reg_wdata[2]);
      bad_write <= ratio_refused || bad_write && !(write_status && reg_wdata[3]);
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      timer <= 8'd0;
      tally <= 4'd0;
      step_bit <= 2'd3;
      last_step <= 1'b0;
      run_length <= 6'd0;
      relock_used <= 1'b0;
      band <= FIRST_TRIAL;
      en <= EN_X1;
      hold <= 1'b1;
      locked <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      state <= state_next;
      timer <= timer_next;
      tally <= tally_next;
      step_bit <= step_bit_next;
      last_step <= last_step_next;
      run_length <= run_length_next;
      relock_used <= relock_used_next;
      band <= band_next;
      en <= en_next;
      hold <= state_next != TRACK && state_next != LOCKED;
      locked <= state_next == LOCKED;
      cal_fail <= fail_event || cal_fail && !enter_hold;
    end

endmodule
