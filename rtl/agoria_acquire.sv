`timescale 1ns / 1ps

// Counter acquisition of the DCO band and fine code with injection off.
// A binary search sets the band from 64-cycle counts with the fine code held at 100, then fine
// bits 7 to 4 from 128-cycle counts and bits 3 and 2 from 512-cycle counts. One more 512-cycle
// count trims the fine code by four LSBs per count of error (one LSB is about 0.26 counts).
// We keep whichever of the last two bands came closer. The search may end in band 0 or 15, and there
// the trim tells whether the fine code reaches the target: a trim past the end of the fine range by
// more than one count stops with range_fail.
// Each count is compared in the cycle after its window closes and acted on in the next.
module agoria_acquire (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        begin_search,
  input  logic        active,
  input  logic        window_end,
  input  logic [11:0] window_count,
  input  logic [3:0]  band,
  input  logic [7:0]  fine,
  output logic        load,
  output logic [3:0]  load_band,
  output logic [7:0]  load_fine,
  output logic [1:0]  length_select,
  output logic [1:0]  phase,
  output logic        done,
  output logic        range_fail
);

  localparam logic [1:0] PHASE_BAND      = 2'd0;
  localparam logic [1:0] PHASE_FINE_HIGH = 2'd1;
  localparam logic [1:0] PHASE_FINE_LOW  = 2'd2;
  localparam logic [1:0] PHASE_TRIM      = 2'd3;

  localparam logic [7:0]  BAND_SEARCH_FINE = 8'd100;
  localparam logic [11:0] SLOW_REACH       = 12'd3;
  localparam logic signed [13:0] TRIM_REACH = 14'sd4;

  logic [2:0]  bit_index;
  logic [11:0] fast_error;  // count above target at the last band that ran fast
  logic [11:0] slow_error;  // count below target at the last band that ran slow
  logic        fast_seen;
  logic        slow_seen;

  // Target count equals the window length
  // Each phase compares against its own constant, which keeps the phase decode out of the compares.
  logic too_fast_now;
  logic too_slow_now;

  always_comb begin
    case (phase)
      PHASE_BAND: begin
        length_select = 2'd0;
        too_fast_now  = window_count > 12'd64;
        too_slow_now  = window_count < 12'd64;
      end
      PHASE_FINE_HIGH: begin
        length_select = 2'd1;
        too_fast_now  = window_count > 12'd128;
        too_slow_now  = window_count < 12'd128;
      end
      default: begin
        length_select = 2'd2;
        too_fast_now  = window_count > 12'd512;
        too_slow_now  = window_count < 12'd512;
      end
    endcase
  end

  // Trim from the last count
  logic signed [13:0] trim_error;
  logic signed [13:0] trimmed;
  logic [7:0]         trimmed_low;
  logic [7:0]         fine_trimmed_now;

  assign trim_error  = 14'sd512 - $signed({2'b00, window_count});
  assign trimmed     = $signed({6'd0, fine}) + (trim_error <<< 2);
  assign trimmed_low = trimmed[7:0];

  always_comb begin
    if (trimmed < 0)
      fine_trimmed_now = 8'd0;
    else if (trimmed > 14'sd255)
      fine_trimmed_now = 8'd255;
    else
      fine_trimmed_now = trimmed_low;
  end

  // Compared count
  logic        counted;
  logic        too_fast;
  logic        too_slow;
  logic [11:0] count_above;
  logic [11:0] count_below;
  logic [7:0]  fine_trimmed;
  logic        out_of_reach;

  // An end band's trim past its end of the fine range
  logic out_of_reach_now;

  assign out_of_reach_now = (band == 4'd0 && trimmed > 14'sd255 + TRIM_REACH)
                            || (band == 4'd15 && trimmed < -TRIM_REACH);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counted      <= 1'b0;
      too_fast     <= 1'b0;
      too_slow     <= 1'b0;
      count_above  <= '0;
      count_below  <= '0;
      fine_trimmed <= '0;
      out_of_reach <= 1'b0;
    end else begin
      counted      <= active && window_end && !begin_search;
      too_fast     <= too_fast_now;
      too_slow     <= too_slow_now;
      count_above  <= window_count - 12'd64;
      count_below  <= 12'd64 - window_count;
      fine_trimmed <= fine_trimmed_now;
      out_of_reach <= out_of_reach_now;
    end
  end

  // Band step
  logic [3:0]  band_kept;
  logic [3:0]  band_trial_next;
  logic [11:0] fast_error_now;
  logic [11:0] slow_error_now;
  logic        fast_seen_now;
  logic        slow_seen_now;
  logic [3:0]  band_final;

  assign band_kept       = too_fast ? band : (band & ~(4'd1 << bit_index[1:0]));
  assign band_trial_next = band_kept | (4'd1 << (bit_index[1:0] - 2'd1));
  assign fast_error_now  = too_fast ? count_above : fast_error;
  assign slow_error_now  = too_fast ? slow_error : count_below;
  assign fast_seen_now   = fast_seen || too_fast;
  assign slow_seen_now   = slow_seen || !too_fast;

  // Ties go to the slower band, because the fine code reaches further up than down from 100.
  // When every band ran slow, the fastest band tried is kept if the fine code's upward reach (about
  // five counts) covers its error, so a target just above that band at fine 100 is no range failure.
  always_comb begin
    if (fast_seen_now && slow_seen_now && slow_error_now <= fast_error_now)
      band_final = band_kept + 4'd1;
    else if (!fast_seen_now && slow_error_now <= SLOW_REACH)
      band_final = band_kept + 4'd1;
    else
      band_final = band_kept;
  end

  // Fine step
  logic [7:0] fine_kept;
  logic [7:0] fine_trial_next;

  assign fine_kept       = too_slow ? fine : (fine & ~(8'd1 << bit_index));
  assign fine_trial_next = fine_kept | (8'd1 << (bit_index - 3'd1));

  // Sequence
  always_comb begin
    load      = 1'b0;
    load_band = band;
    load_fine = fine;
    if (begin_search) begin
      load      = 1'b1;
      load_band = 4'b1000;
      load_fine = BAND_SEARCH_FINE;
    end else if (active && counted) begin
      load = 1'b1;
      case (phase)
        PHASE_BAND: begin
          if (bit_index != 3'd0)
            load_band = band_trial_next;
          else begin
            load_band = band_final;
            load_fine = 8'b1000_0000;
          end
        end
        PHASE_FINE_HIGH: begin
          if (bit_index != 3'd4)
            load_fine = fine_trial_next;
          else
            load_fine = fine_kept | 8'b0000_1000;
        end
        PHASE_FINE_LOW: begin
          if (bit_index != 3'd2)
            load_fine = fine_trial_next;
          else
            load_fine = fine_kept | 8'b0000_0010;
        end
        default:
          if (out_of_reach)
            load = 1'b0;
          else
            load_fine = fine_trimmed;
      endcase
    end
  end

  assign done       = active && counted && phase == PHASE_TRIM && !out_of_reach;
  assign range_fail = active && counted && phase == PHASE_TRIM && out_of_reach;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= PHASE_BAND;
      bit_index  <= 3'd3;
      fast_error <= '0;
      slow_error <= '0;
      fast_seen  <= 1'b0;
      slow_seen  <= 1'b0;
    end else if (begin_search) begin
      phase     <= PHASE_BAND;
      bit_index <= 3'd3;
      fast_seen <= 1'b0;
      slow_seen <= 1'b0;
    end else if (active && counted) begin
      case (phase)
        PHASE_BAND: begin
          fast_error <= fast_error_now;
          slow_error <= slow_error_now;
          fast_seen  <= fast_seen_now;
          slow_seen  <= slow_seen_now;
          if (bit_index != 3'd0)
            bit_index <= bit_index - 3'd1;
          else begin
            phase     <= PHASE_FINE_HIGH;
            bit_index <= 3'd7;
          end
        end
        PHASE_FINE_HIGH: begin
          if (bit_index != 3'd4)
            bit_index <= bit_index - 3'd1;
          else begin
            phase     <= PHASE_FINE_LOW;
            bit_index <= 3'd3;
          end
        end
        PHASE_FINE_LOW: begin
          if (bit_index != 3'd2)
            bit_index <= bit_index - 3'd1;
          else
            phase <= PHASE_TRIM;
        end
        default: ;
      endcase
    end
  end

endmodule
