`timescale 1ns / 1ps

// Gated frequency tracking and the delay loop.
// One injection in every G reference cycles is skipped. The decision that carries the ring's
// accumulated error (the cycle after the skip in optimal-edge mode, the skipped cycle itself in
// the fallback mode) steps the DCO fine integrator, and every other decision except the one after it
// steps the DCDL accumulator. The frequency loop starts in whole-LSB steps and drops to its fractional
// step after two sign changes of its decisions. The delay loop pulls in with 4-LSB steps and every
// decision, then takes whole and fractional steps, and the frequency loop starts once it has.
module agoria_track (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       begin_tracking,
  input  logic       active,
  input  logic       mode,        // 0 optimal edge, 1 fallback
  input  logic [2:0] gate_log2,
  input  logic [3:0] ftl_shift,
  input  logic [1:0] dll_shift,
  input  logic       hold_ftl,
  input  logic       hold_dll,
  input  logic       early_q,     // decision of the cycle before last
  output logic       en_short_next,
  output logic       ftl_step,
  output logic       ftl_down,
  output logic [8:0] ftl_step_size,
  output logic       dll_step,
  output logic       dll_down,
  output logic [6:0] dll_step_size,
  output logic       dll_carry_enable,
  output logic       ftl_decision,
  output logic       dll_decision
);

  // Skip schedule
  logic [4:0] slot;
  logic [4:0] slot_next;
  logic [4:0] slot_last;
  logic [2:0] gate_clamped;
  logic       en_short_q;   // same as the en_short output while tracking

  always_comb begin
    if (gate_log2 < 3'd2)
      gate_clamped = 3'd2;
    else if (gate_log2 > 3'd5)
      gate_clamped = 3'd5;
    else
      gate_clamped = gate_log2;
  end

  // A gate lowered in tracking can leave slot past its new last slot. It skips at the next cycle
  // rather than counting on through 31.
  assign slot_last     = 5'((6'd1 << gate_clamped) - 6'd1);
  assign slot_next     = begin_tracking ? 5'd1 : ((slot >= slot_last) ? 5'd0 : slot + 5'd1);
  assign en_short_next = (slot_next != 5'd0);

  // Decision bookkeeping
  // early_q holds the decision of cycle m - 2 at edge m, and skipped[0] says whether that
  // cycle was skipped, skipped[1] and skipped[2] the two cycles before it.
  logic [2:0] skipped;
  logic       valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot       <= 5'd1;
      en_short_q <= 1'b1;
      skipped    <= '0;
      valid      <= 1'b0;
    end else if (begin_tracking) begin
      slot       <= slot_next;
      en_short_q <= 1'b1;
      skipped    <= '0;
      valid      <= 1'b0;
    end else if (active) begin
      slot       <= slot_next;
      en_short_q <= en_short_next;
      skipped    <= {skipped[1:0], !en_short_q};
      valid      <= 1'b1;
    end
  end

  logic ftl_cycle;
  logic dll_cycle;
  logic dll_settled;
  logic [1:0] dll_changes;

  // The frequency loop waits for the delay loop's gear shift. Until refd sits on the edge, every
  // decision reads the phase error and would walk the DCO code away.
  assign dll_settled = (dll_changes >= 2'd2);

  assign ftl_cycle    = mode ? skipped[0] : skipped[1];
  assign dll_cycle    = mode ? !(skipped[0] || skipped[1]) : !(skipped[1] || skipped[2]);
  assign ftl_decision = active && valid && ftl_cycle;
  assign dll_decision = active && valid && (dll_cycle || !dll_settled);

  // A carry changes refd by the coarse and fine mismatch, so it waits for a cycle whose decision
  // does not feed the frequency loop.
  logic next_cycle_feeds_ftl;
  assign next_cycle_feeds_ftl = mode ? !en_short_next : !en_short_q;
  assign dll_carry_enable     = !next_cycle_feeds_ftl;

  // Gear shift after two sign changes
  logic [1:0] ftl_changes;
  logic       ftl_last_down;
  logic       dll_last_down;
  logic       ftl_seen;
  logic       dll_seen;
  logic [3:0] ftl_shift_clamped;

  assign ftl_shift_clamped = (ftl_shift > 4'd8) ? 4'd8 : ftl_shift;
  assign ftl_step_size     = (ftl_changes < 2'd2) ? 9'd256 : (9'd256 >> ftl_shift_clamped);
  assign dll_step_size     = (dll_changes == 2'd0) ? 7'd64
                             : (dll_changes == 2'd1) ? 7'd16 : (7'd16 >> dll_shift);


  // early = 1: refd is late and the ring is fast, so both codes go down
  assign ftl_step = ftl_decision && dll_settled && !hold_ftl;
  assign ftl_down = early_q;
  assign dll_step = dll_decision && !hold_dll;
  assign dll_down = early_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ftl_changes   <= '0;
      dll_changes   <= '0;
      ftl_last_down <= 1'b0;
      dll_last_down <= 1'b0;
      ftl_seen      <= 1'b0;
      dll_seen      <= 1'b0;
    end else if (begin_tracking) begin
      ftl_changes   <= '0;
      dll_changes   <= '0;
      ftl_last_down <= 1'b0;
      dll_last_down <= 1'b0;
      ftl_seen      <= 1'b0;
      dll_seen      <= 1'b0;
    end else begin
      if (ftl_decision && dll_settled) begin
        ftl_last_down <= early_q;
        ftl_seen      <= 1'b1;
        if (ftl_seen && early_q != ftl_last_down && ftl_changes != 2'd3)
          ftl_changes <= ftl_changes + 2'd1;
      end
      if (dll_decision) begin
        dll_last_down <= early_q;
        dll_seen      <= 1'b1;
        if (dll_seen && early_q != dll_last_down && dll_changes != 2'd3)
          dll_changes <= dll_changes + 2'd1;
      end
    end
  end

endmodule
