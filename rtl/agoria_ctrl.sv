`timescale 1ns / 1ps

// Reference-rate controller for the injection-locked clock multiplier.
// A start runs start-up, counter acquisition of the DCO code, Injection Edge Calibration and the edge
// search, then tracks with the frequency and delay loops until loss of lock, which can restart
// acquisition. A start with preload drives the pull-downs for 16 cycles, so that out000 rises at the
// pulse, and then tracks from the register codes.
// Every output comes from a register, and only the divider edge counter runs on clk_div.
module agoria_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        clk_div,
  input  logic        early,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [3:0]  band,
  output logic [7:0]  fine,
  output logic [4:0]  dcdl_coarse,
  output logic [5:0]  dcdl_fine,
  output logic [1:0]  pg_width,
  output logic        en_short,
  output logic        en_pd,
  output logic        repinj_stretch,
  output logic        bbpd_sel,
  output logic [1:0]  div_n,
  output logic        enable,
  output logic        settle,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail
);

  localparam int         CARRY        = 48;
  localparam logic [3:0] RESET_BAND   = 4'd8;
  localparam logic [7:0] RESET_FINE   = 8'd100;
  localparam logic [4:0] RESET_COARSE = 5'd16;
  localparam logic [5:0] RESET_DFINE  = 6'd32;
  localparam logic [8:0] PRIME_LAST   = 9'd15;   // pull-down cycles ahead of a preloaded start

  // Start-up
  // While settle is high the DCO's source gate follows vbp through its bypass, so the start-up lasts
  // as long as the gate takes to settle at ss and -40 C (the timer reaches 5.12 us). settle falls
  // SETTLE_LEAD cycles before acquisition begins. The first count holds divider edges only from five
  // cycles into acquisition (its gap of eight cycles less the synchronizer's three), which is 13 cycles
  // (130 ns) after the bypass opens. The switch's kick reaches the ring well within that time (the
  // slowest response to a gate step met so far took 28 ns). What the kick leaves on the gate decays
  // with the filter's 22 us, so a longer lead would gain nothing.
  localparam int         STARTUP_CYCLES = 300;  // 3 us at 100 MHz
  localparam int         SETTLE_LEAD    = 8;
  localparam logic [8:0] STARTUP_LAST   = 9'(STARTUP_CYCLES - 1);
  localparam logic [8:0] SETTLE_LAST    = 9'(STARTUP_CYCLES - SETTLE_LEAD - 1);

  localparam logic [2:0] STATE_IDLE      = 3'd0;
  localparam logic [2:0] STATE_STARTUP   = 3'd1;
  localparam logic [2:0] STATE_ACQUIRE   = 3'd2;
  localparam logic [2:0] STATE_CALIBRATE = 3'd3;
  localparam logic [2:0] STATE_TRACK     = 3'd4;
  localparam logic [2:0] STATE_STOPPED   = 3'd5;
  localparam logic [2:0] STATE_PRIME     = 3'd6;

  localparam logic [1:0] CAL_PULL_DOWN = 2'd0;
  localparam logic [1:0] CAL_EDGE      = 2'd2;

  // Reset
  logic rst_ref_n;

  agoria_reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));

  // Detector sample
  // early settles at least 1 ns before the next reference edge, so one flop is enough.
  logic early_q;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      early_q <= 1'b0;
    else
      early_q <= early;
  end

  // Registers
  logic        ctrl_enable;
  logic        ctrl_mode;
  logic [1:0]  ctrl_n_select;
  logic        ctrl_auto_relock;
  logic        start_pulse;
  logic [2:0]  gate_log2;
  logic [3:0]  ftl_shift;
  logic [1:0]  dll_shift;
  logic        preload;
  logic        hold_ftl;
  logic        hold_dll;
  logic [3:0]  preset_band;
  logic [7:0]  preset_fine;
  logic [4:0]  preset_coarse;
  logic [5:0]  preset_dfine;
  logic [3:0]  status_state;
  logic        range_fail;
  logic [11:0] last_count;

  agoria_regs #(
    .RESET_BAND(RESET_BAND), .RESET_FINE(RESET_FINE),
    .RESET_COARSE(RESET_COARSE), .RESET_DFINE(RESET_DFINE)
  ) registers (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .ctrl_enable(ctrl_enable), .ctrl_mode(ctrl_mode), .ctrl_n_select(ctrl_n_select),
    .ctrl_auto_relock(ctrl_auto_relock), .start_pulse(start_pulse),
    .gate_log2(gate_log2), .ftl_shift(ftl_shift), .dll_shift(dll_shift),
    .preload(preload), .hold_ftl(hold_ftl), .hold_dll(hold_dll),
    .preset_band(preset_band), .preset_fine(preset_fine),
    .preset_coarse(preset_coarse), .preset_dfine(preset_dfine),
    .status_state(status_state), .status_lock(lock), .status_lol(lol),
    .status_cal_fail(cal_fail), .status_range_fail(range_fail), .status_count(last_count),
    .live_band(band), .live_fine(fine), .live_coarse(dcdl_coarse), .live_dfine(dcdl_fine)
  );

  // Sequencer
  logic [2:0] state;
  logic [2:0] state_next;
  logic [8:0] startup_timer;
  logic       acquire_done;
  logic       acquire_fail;
  logic       calibrate_done;
  logic       calibrate_fail;
  logic       lock_loss;
  logic       acquire_done_now;
  logic       acquire_fail_now;
  logic       calibrate_done_now;
  logic       calibrate_fail_now;
  logic       lock_loss_now;

  always_comb begin
    state_next = state;
    if (!ctrl_enable)
      state_next = STATE_IDLE;
    else if (start_pulse)
      state_next = preload ? STATE_PRIME : STATE_STARTUP;
    else begin
      case (state)
        STATE_STARTUP:
          if (startup_timer == STARTUP_LAST)
            state_next = STATE_ACQUIRE;
        STATE_PRIME:
          if (startup_timer == PRIME_LAST)
            state_next = STATE_TRACK;
        STATE_ACQUIRE:
          if (acquire_fail)
            state_next = STATE_STOPPED;
          else if (acquire_done)
            state_next = STATE_CALIBRATE;
        STATE_CALIBRATE:
          if (calibrate_fail)
            state_next = STATE_STOPPED;
          else if (calibrate_done)
            state_next = STATE_TRACK;
        STATE_TRACK:
          if (lock_loss && ctrl_auto_relock)
            state_next = STATE_ACQUIRE;
        default: ;
      endcase
    end
  end

  logic begin_acquire;
  logic begin_calibrate;
  logic begin_track;
  logic begin_preload;

  assign begin_acquire   = (state_next == STATE_ACQUIRE) && (state != STATE_ACQUIRE);
  assign begin_calibrate = (state_next == STATE_CALIBRATE) && (state != STATE_CALIBRATE);
  assign begin_track     = (state_next == STATE_TRACK) && (state != STATE_TRACK || start_pulse);
  assign begin_preload   = (state_next == STATE_PRIME) && start_pulse;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state         <= STATE_IDLE;
      startup_timer <= '0;
    end else begin
      state <= state_next;
      if ((state != STATE_STARTUP && state != STATE_PRIME) || start_pulse)
        startup_timer <= '0;
      else
        startup_timer <= startup_timer + 9'd1;
    end
  end

  // Divider counts
  logic        window_end;
  logic [11:0] window_count;
  logic [1:0]  acquire_length;

  agoria_div_count counter (
    .clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .clk_div(clk_div), .rst_n(rst_n),
    .restart(begin_acquire || begin_track), .spaced(state == STATE_ACQUIRE || begin_acquire),
    .length_select((state == STATE_ACQUIRE) ? acquire_length : 2'd0),
    .window_end(window_end), .window_count(window_count), .last_count(last_count)
  );

  // Counter acquisition
  logic       acquire_load;
  logic [3:0] acquire_band;
  logic [7:0] acquire_fine;
  logic [1:0] acquire_phase;

  agoria_acquire acquire (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .begin_search(begin_acquire), .active(state == STATE_ACQUIRE),
    .window_end(window_end), .window_count(window_count),
    .band(band), .fine(fine),
    .load(acquire_load), .load_band(acquire_band), .load_fine(acquire_fine),
    .length_select(acquire_length), .phase(acquire_phase),
    .done(acquire_done_now), .range_fail(acquire_fail_now)
  );

  // Calibration and edge search
  logic [1:0] cal_phase;
  logic [1:0] cal_phase_next;
  logic       cal_load;
  logic [4:0] cal_coarse;
  logic [5:0] cal_fine;
  logic       cal_fine_step;
  logic       cal_fine_down;
  logic [6:0] cal_fine_size;
  logic       cal_fine_carry;
  logic       cal_coarse_step;
  logic       cal_coarse_down;
  logic       dcdl_at_bottom;
  logic       dcdl_at_top;

  agoria_calibrate calibrate (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .begin_calibration(begin_calibrate), .active(state == STATE_CALIBRATE),
    .mode(ctrl_mode), .early_q(early_q),
    .coarse(dcdl_coarse), .fine(dcdl_fine), .at_bottom(dcdl_at_bottom), .at_top(dcdl_at_top),
    .phase(cal_phase), .phase_next(cal_phase_next),
    .load(cal_load), .load_coarse(cal_coarse), .load_fine(cal_fine),
    .fine_step(cal_fine_step), .fine_step_down(cal_fine_down), .fine_step_size(cal_fine_size),
    .fine_carry(cal_fine_carry),
    .coarse_step(cal_coarse_step), .coarse_down(cal_coarse_down),
    .done(calibrate_done_now), .fail(calibrate_fail_now)
  );

  // Tracking
  logic       track_active;
  logic       short_next;
  logic       ftl_step;
  logic       ftl_down;
  logic [8:0] ftl_step_size;
  logic       dll_step;
  logic       dll_down;
  logic [6:0] dll_step_size;
  logic       dll_carry_enable;
  logic       ftl_decision;
  logic       dll_decision;

  assign track_active = (state == STATE_TRACK) && !begin_track;

  agoria_track track (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .begin_tracking(begin_track), .active(track_active), .mode(ctrl_mode),
    .gate_log2(gate_log2), .ftl_shift(ftl_shift), .dll_shift(dll_shift),
    .hold_ftl(hold_ftl), .hold_dll(hold_dll), .early_q(early_q),
    .en_short_next(short_next),
    .ftl_step(ftl_step), .ftl_down(ftl_down), .ftl_step_size(ftl_step_size),
    .dll_step(dll_step), .dll_down(dll_down), .dll_step_size(dll_step_size),
    .dll_carry_enable(dll_carry_enable),
    .ftl_decision(ftl_decision), .dll_decision(dll_decision)
  );

  agoria_lock lock_detector (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .begin_tracking(begin_track), .active(state == STATE_TRACK),
    .ftl_decision(ftl_decision), .dll_decision(dll_decision), .early_q(early_q), .dll_shift(dll_shift),
    .window_end(window_end), .window_count(window_count),
    .fine(fine), .coarse(dcdl_coarse),
    .lock(lock), .loss(lock_loss_now)
  );

  // Step results
  // Each step's result reaches the sequencer one cycle later, which keeps the count arithmetic and
  // the DCDL code compares out of the paths that load the codes. Acquisition and calibration take no
  // step in the cycle after a result, and a result whose step has already ended is dropped.
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      acquire_done   <= 1'b0;
      acquire_fail   <= 1'b0;
      calibrate_done <= 1'b0;
      calibrate_fail <= 1'b0;
      lock_loss      <= 1'b0;
    end else begin
      acquire_done   <= acquire_done_now && state_next == STATE_ACQUIRE;
      acquire_fail   <= acquire_fail_now && state_next == STATE_ACQUIRE;
      calibrate_done <= calibrate_done_now && state_next == STATE_CALIBRATE;
      calibrate_fail <= calibrate_fail_now && state_next == STATE_CALIBRATE;
      lock_loss      <= lock_loss_now && state_next == STATE_TRACK;
    end
  end

  // DCO code
  logic       idle;
  logic       dco_load;
  logic [3:0] dco_load_band;
  logic [7:0] dco_load_fine;
  logic [7:0] fine_fraction;

  assign idle = (state_next == STATE_IDLE);

  always_comb begin
    dco_load      = 1'b0;
    dco_load_band = preset_band;
    dco_load_fine = preset_fine;
    if (idle || begin_preload)
      dco_load = 1'b1;
    else if (state == STATE_ACQUIRE || begin_acquire) begin
      dco_load      = acquire_load;
      dco_load_band = acquire_band;
      dco_load_fine = acquire_fine;
    end
  end

  agoria_dco_code #(.RESET_BAND(RESET_BAND), .RESET_FINE(RESET_FINE)) dco_code (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .load(dco_load), .load_band(dco_load_band), .load_fine(dco_load_fine),
    .step(track_active && ftl_step), .step_down(ftl_down), .step_size(ftl_step_size),
    .band(band), .fine(fine), .fraction(fine_fraction)
  );

  // DCDL code
  logic       dcdl_load;
  logic [4:0] dcdl_load_coarse;
  logic [5:0] dcdl_load_fine;
  logic [3:0] dcdl_load_fraction;
  logic       dcdl_step;
  logic       dcdl_step_down;
  logic [6:0] dcdl_step_size;
  logic       dcdl_carry;
  logic       dcdl_coarse_step;
  logic [3:0] dcdl_fraction;

  // The step's size, direction and carry follow the state alone, because they pass through the code
  // adder; the load and step enables, which select at its output, may follow the next state.
  always_comb begin
    dcdl_load_coarse   = preset_coarse;
    dcdl_load_fine     = preset_dfine;
    dcdl_load_fraction = 4'd8;
    dcdl_step_down     = dll_down;
    dcdl_step_size     = dll_step_size;
    dcdl_carry         = dll_carry_enable;
    if (state == STATE_CALIBRATE) begin
      dcdl_step_down = cal_fine_down;
      dcdl_step_size = cal_fine_size;
      dcdl_carry     = cal_fine_carry;
    end

    dcdl_load        = 1'b0;
    dcdl_step        = 1'b0;
    dcdl_coarse_step = 1'b0;
    if (idle || begin_preload)
      dcdl_load = 1'b1;
    else if (begin_track) begin
      // tracking starts in the middle of the LSB the search ended on
      dcdl_load        = 1'b1;
      dcdl_load_coarse = dcdl_coarse;
      dcdl_load_fine   = dcdl_fine;
    end else if (state == STATE_CALIBRATE || begin_calibrate) begin
      dcdl_load          = cal_load;
      dcdl_load_coarse   = cal_coarse;
      dcdl_load_fine     = cal_fine;
      dcdl_load_fraction = 4'd0;
      dcdl_step          = cal_fine_step;
      dcdl_coarse_step   = cal_coarse_step;
    end else if (track_active)
      dcdl_step = dll_step;
  end

  agoria_dcdl_code #(
    .CARRY(CARRY), .RESET_COARSE(RESET_COARSE), .RESET_FINE(RESET_DFINE)
  ) dcdl_code (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .load(dcdl_load), .load_coarse(dcdl_load_coarse), .load_fine(dcdl_load_fine),
    .load_fraction(dcdl_load_fraction),
    .step(dcdl_step), .step_down(dcdl_step_down), .step_size(dcdl_step_size),
    .carry_enable(dcdl_carry), .coarse_step(dcdl_coarse_step), .coarse_down(cal_coarse_down),
    .coarse(dcdl_coarse), .fine(dcdl_fine), .fraction(dcdl_fraction),
    .at_bottom(dcdl_at_bottom), .at_top(dcdl_at_top)
  );

  // Analog controls
  // Set from the next state, so that a value set at edge k acts in cycle k.
  logic calibrating_next;
  logic settling_next;
  logic [1:0] n_clamped;

  assign calibrating_next = (state_next == STATE_CALIBRATE);
  assign settling_next    = ctrl_enable && (state_next == STATE_IDLE
                                            || (state_next == STATE_STARTUP
                                                && (state != STATE_STARTUP || start_pulse
                                                    || startup_timer < SETTLE_LAST)));
  assign n_clamped        = (ctrl_n_select == 2'd3) ? 2'd2 : ctrl_n_select;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      en_short       <= 1'b0;
      en_pd          <= 1'b0;
      repinj_stretch <= 1'b0;
      bbpd_sel       <= 1'b0;
      enable         <= 1'b0;
      settle         <= 1'b0;
      div_n          <= 2'd1;
      pg_width       <= 2'd1;
      lol            <= 1'b0;
      cal_fail       <= 1'b0;
      range_fail     <= 1'b0;
    end else begin
      en_short       <= (state_next == STATE_TRACK) ? short_next
                        : (calibrating_next && cal_phase_next != CAL_PULL_DOWN);
      en_pd          <= (calibrating_next && cal_phase_next == CAL_PULL_DOWN) || state_next == STATE_PRIME;
      repinj_stretch <= calibrating_next;
      bbpd_sel       <= (state_next == STATE_TRACK) || (calibrating_next && cal_phase_next >= CAL_EDGE);
      enable         <= ctrl_enable;
      settle         <= settling_next;
      div_n          <= n_clamped;
      pg_width       <= n_clamped;

      if (start_pulse || idle) begin
        lol        <= 1'b0;
        cal_fail   <= 1'b0;
        range_fail <= 1'b0;
      end else begin
        if (lock_loss)
          lol <= 1'b1;
        if (state == STATE_CALIBRATE && calibrate_fail)
          cal_fail <= 1'b1;
        if (state == STATE_ACQUIRE && acquire_fail)
          range_fail <= 1'b1;
      end
    end
  end

  // Status
  always_comb begin
    case (state)
      STATE_IDLE:      status_state = 4'd0;
      STATE_STARTUP:   status_state = 4'd1;
      STATE_ACQUIRE:   status_state = 4'd2 + {2'd0, acquire_phase};
      STATE_CALIBRATE: status_state = 4'd6 + {2'd0, cal_phase};
      STATE_TRACK:     status_state = 4'd10;
      STATE_PRIME:     status_state = 4'd12;
      default:         status_state = 4'd11;
    endcase
  end

endmodule
