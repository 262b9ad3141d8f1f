`timescale 1ns / 1ps

// Injection Edge Calibration and Optimal Edge Search on the DCDL.
// After 32 cycles on the pull-downs, refd starts at code 0 and walks later in coarse taps, then in fine
// LSBs from one tap back, until the detector sees repinj first. The detector then moves to fb and refd
// is pulled onto the nearest rising edge of fb, which is the injected one, in 4-LSB and then 1-LSB
// steps; 16 cycles of dither there give the midpoint code, which is kept. The search steps two taps
// away from that code and walks on, in taps and then in fine LSBs, to the rising edge before
// injection (or after it in the fallback mode).
module agoria_calibrate (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       begin_calibration,
  input  logic       active,
  input  logic       mode,       // 0 optimal edge, 1 fallback
  input  logic       early_q,    // decision of the cycle before last
  input  logic [4:0] coarse,
  input  logic [5:0] fine,
  input  logic       at_bottom,
  input  logic       at_top,
  output logic [1:0] phase,
  output logic [1:0] phase_next,
  output logic       load,
  output logic [4:0] load_coarse,
  output logic [5:0] load_fine,
  output logic       fine_step,
  output logic       fine_step_down,
  output logic [6:0] fine_step_size,  // in 1/16 LSB
  output logic       fine_carry,
  output logic       coarse_step,
  output logic       coarse_down,
  output logic       done,
  output logic       fail
);

  localparam logic [1:0] PHASE_PULL_DOWN = 2'd0;
  localparam logic [1:0] PHASE_SEEK      = 2'd1;  // on repinj
  localparam logic [1:0] PHASE_EDGE      = 2'd2;  // on fb, at the injected edge
  localparam logic [1:0] PHASE_SEARCH    = 2'd3;  // on fb, to the tracked edge

  localparam logic [1:0] STAGE_COARSE = 2'd0;  // seek: taps; edge: 4-LSB pull; search: first level
  localparam logic [1:0] STAGE_SECOND = 2'd1;  // edge: 1-LSB pull; search: second level, in taps
  localparam logic [1:0] STAGE_FINE   = 2'd2;  // seek and search: fine LSBs; edge: dither
  localparam logic [1:0] STAGE_KEEP   = 2'd3;  // edge: midpoint code held

  localparam logic [6:0] WIDE_STEP = 7'd64;
  localparam logic [6:0] LSB_STEP  = 7'd16;

  logic [1:0] stage;
  logic [4:0] timer;
  logic       settle;    // a step was just made, so the next decision is stale
  logic       pull_seen;
  logic       pull_last_down;
  logic [8:0] dither_sum;
  logic [2:0] dither_count;

  // A step at edge e sets refd for cycle e, decided at e + 1 and seen here at e + 2
  logic decide;
  assign decide = active && !settle && (phase != PHASE_PULL_DOWN);

  // Search direction and levels
  logic later;
  logic first_level;
  logic edge_level;

  assign later       = mode;
  assign first_level = !mode;   // optimal: earlier until fb reads high, then low
  assign edge_level  = mode;

  // Midpoint of the dither, the current code included
  logic [8:0] midpoint_sum;
  logic [5:0] midpoint;
  logic       pull_turned;

  assign midpoint_sum = (dither_sum + {3'd0, fine} + 9'd4) >> 3;
  assign midpoint     = midpoint_sum[5:0];
  assign pull_turned  = pull_seen && (early_q != pull_last_down);

  always_comb begin
    phase_next     = phase;
    load           = 1'b0;
    load_coarse    = coarse;
    load_fine      = fine;
    fine_step      = 1'b0;
    fine_step_down = 1'b0;
    fine_step_size = LSB_STEP;
    fine_carry     = 1'b1;
    coarse_step    = 1'b0;
    coarse_down    = 1'b0;
    done           = 1'b0;
    fail           = 1'b0;

    if (active && phase == PHASE_PULL_DOWN) begin
      if (timer == 5'd0)
        phase_next = PHASE_SEEK;
    end else if (decide) begin
      case (phase)
        PHASE_SEEK: begin
          if (stage == STAGE_COARSE) begin
            if (early_q) begin
              if (coarse == 5'd0)
                fail = 1'b1;
              else begin
                coarse_step = 1'b1;
                coarse_down = 1'b1;
              end
            end else if (coarse == 5'd31)
              fail = 1'b1;
            else
              coarse_step = 1'b1;
          end else begin
            if (early_q)
              phase_next = PHASE_EDGE;
            else if (at_top)
              fail = 1'b1;
            else
              fine_step = 1'b1;
          end
        end

        // early = 1 puts refd after the rising edge of fb, so refd moves earlier
        PHASE_EDGE: begin
          if (stage == STAGE_KEEP) begin
            phase_next = PHASE_SEARCH;
            if (later ? (coarse > 5'd29) : (coarse < 5'd2))
              fail = 1'b1;
            else begin
              load        = 1'b1;
              load_coarse = later ? coarse + 5'd2 : coarse - 5'd2;
            end
          end else if (stage == STAGE_FINE && dither_count == 3'd7) begin
            load      = 1'b1;
            load_fine = midpoint;
          end else if (early_q ? at_bottom : at_top)
            fail = 1'b1;
          else begin
            fine_step      = 1'b1;
            fine_step_down = early_q;
            fine_step_size = (stage == STAGE_COARSE && !pull_turned) ? WIDE_STEP : LSB_STEP;
            fine_carry     = (stage != STAGE_FINE);
          end
        end

        default: begin
          if (stage == STAGE_FINE) begin
            if (early_q == edge_level)
              done = 1'b1;
            else if (later ? at_top : at_bottom)
              fail = 1'b1;
            else begin
              fine_step      = 1'b1;
              fine_step_down = !later;
            end
          end else if (stage == STAGE_SECOND && early_q == edge_level) begin
            coarse_step = 1'b1;
            coarse_down = later;
          end else if (later ? (coarse == 5'd31) : (coarse == 5'd0))
            fail = 1'b1;
          else begin
            coarse_step = 1'b1;
            coarse_down = !later;
          end
        end
      endcase
    end

    if (begin_calibration) begin
      phase_next  = PHASE_PULL_DOWN;
      load        = 1'b1;
      load_coarse = 5'd0;
      load_fine   = 6'd0;
      fine_step   = 1'b0;
      coarse_step = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= PHASE_PULL_DOWN;
      stage          <= STAGE_COARSE;
      timer          <= '0;
      settle         <= 1'b0;
      pull_seen      <= 1'b0;
      pull_last_down <= 1'b0;
      dither_sum     <= '0;
      dither_count   <= '0;
    end else begin
      phase <= phase_next;
      if (begin_calibration) begin
        stage     <= STAGE_COARSE;
        timer     <= 5'd31;
        settle    <= 1'b0;
        pull_seen <= 1'b0;
      end else if (active) begin
        if (phase == PHASE_PULL_DOWN) begin
          timer  <= timer - 5'd1;
          settle <= 1'b1;
        end else
          settle <= decide;

        if (decide) begin
          case (phase)
            PHASE_SEEK: begin
              if (stage == STAGE_COARSE && early_q && coarse != 5'd0)
                stage <= STAGE_FINE;
              if (stage == STAGE_FINE && early_q)
                stage <= STAGE_COARSE;
            end

            PHASE_EDGE: begin
              pull_seen      <= 1'b1;
              pull_last_down <= early_q;
              case (stage)
                STAGE_COARSE:
                  if (pull_turned)
                    stage <= STAGE_SECOND;
                STAGE_SECOND:
                  if (pull_turned) begin
                    stage        <= STAGE_FINE;
                    dither_sum   <= '0;
                    dither_count <= '0;
                  end
                STAGE_FINE: begin
                  dither_count <= dither_count + 3'd1;
                  dither_sum   <= dither_sum + {3'd0, fine};
                  if (dither_count == 3'd7)
                    stage <= STAGE_KEEP;
                end
                default:
                  stage <= STAGE_COARSE;
              endcase
            end

            default: begin
              if (stage == STAGE_COARSE && early_q == first_level)
                stage <= STAGE_SECOND;
              else if (stage == STAGE_SECOND && early_q == edge_level)
                stage <= STAGE_FINE;
            end
          endcase
        end
      end
    end
  end

endmodule
