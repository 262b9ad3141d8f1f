`timescale 1ns / 1ps

// Lock and loss-of-lock detection during tracking.
// Lock is declared at the end of a block of 32 frequency-loop updates whose frequency and delay-loop
// decisions balanced, once the divider has lost no count over the last eight 64-cycle windows. A lost
// count raises loss of lock at any time in tracking. Once locked, so do a running count error of two,
// a run of equal delay-loop decisions longer than lock ever needs, and a code at the end of its range.
module agoria_lock (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        begin_tracking,
  input  logic        active,
  input  logic        ftl_decision,
  input  logic        dll_decision,
  input  logic        early_q,
  input  logic [1:0]  dll_shift,
  input  logic        window_end,
  input  logic [11:0] window_count,
  input  logic [7:0]  fine,
  input  logic [4:0]  coarse,
  output logic        lock,
  output logic        loss
);

  localparam int         FTL_LIMIT     = 4;
  localparam int         DLL_LIMIT     = 8;
  localparam logic [3:0] CLEAN_WINDOWS = 4'd8;
  localparam logic [8:0] DLL_RUN_LSBS  = 9'd32;

  logic [4:0]        updates;
  logic signed [6:0] ftl_balance;
  logic signed [9:0] dll_balance;
  logic [3:0]        clean_windows;
  logic signed [1:0] last_error;

  // Lost count
  // A ring that slips or flips between its edges alternates the detector's decisions as a locked one
  // does, so only the divider counts can tell the two apart. A locked divider's count reads one high
  // or low only where its edge meets the sampling edge, and the next such error takes it back, so
  // errors of one alternate in sign. An error of two, or an error of one with the sign of the last
  // error of one (clean windows in between), is a slip. Eight windows see two lost counts of any ring
  // that loses 0.4 % of its periods.
  logic signed [12:0] count_error;
  logic               error_large;
  logic               error_repeated;
  logic signed [1:0]  error_sign;
  logic               slip;

  assign count_error    = $signed({1'b0, window_count}) - 13'sd64;
  assign error_large    = (count_error > 13'sd1) || (count_error < -13'sd1);
  assign error_sign     = (count_error == 13'sd1) ? 2'sd1 : ((count_error == -13'sd1) ? -2'sd1 : 2'sd0);
  assign error_repeated = (error_sign != 2'sd0) && (error_sign == last_error);
  assign slip           = window_end && (error_large || error_repeated);

  // Count error since lock
  // The boundary errors of a locked divider cancel, so the sum of the count errors since lock stays
  // within one. A sum of two is a lost count, however the errors are spread over the windows.
  logic signed [2:0] error_sum;
  logic signed [2:0] error_sum_next;
  logic              error_drift;

  assign error_sum_next = error_sum + {error_sign[1], error_sign};
  assign error_drift    = window_end && (error_sum_next > 3'sd1 || error_sum_next < -3'sd1);

  // Delay-loop run
  // Locked, the delay loop dithers about the tracked edge and takes up a carry's mismatch or a
  // frequency-loop step within a few fine LSBs. A run of equal decisions that would move refd by 32
  // fine LSBs in the fine gear (256 decisions at the reset dll_shift of 3) means that the edge runs away from refd.
  logic [8:0] dll_run;
  logic [8:0] dll_run_limit;
  logic       dll_run_early;
  logic       dll_run_long;

  assign dll_run_limit = DLL_RUN_LSBS << dll_shift;
  assign dll_run_long  = (dll_run == dll_run_limit);

  // Block end
  logic block_end;
  logic ftl_balanced;
  logic dll_balanced;
  logic signed [6:0] ftl_balance_now;

  assign block_end       = ftl_decision && (updates == 5'd31);
  assign ftl_balance_now = ftl_balance + (early_q ? -7'sd1 : 7'sd1);
  assign ftl_balanced    = (ftl_balance_now <= 7'(FTL_LIMIT)) && (ftl_balance_now >= -7'(FTL_LIMIT));
  assign dll_balanced    = (dll_balance <= 10'(DLL_LIMIT)) && (dll_balance >= -10'(DLL_LIMIT));

  // Loss of lock
  logic rail;
  assign rail = (fine == 8'd0) || (fine == 8'd255) || (coarse == 5'd0) || (coarse == 5'd31);
  assign loss = active && (slip || (lock && (rail || error_drift || dll_run_long)));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock          <= 1'b0;
      updates       <= '0;
      ftl_balance   <= '0;
      dll_balance   <= '0;
      clean_windows <= '0;
      last_error    <= '0;
      error_sum     <= '0;
      dll_run       <= '0;
      dll_run_early <= 1'b0;
    end else if (begin_tracking || !active) begin
      lock          <= 1'b0;
      updates       <= '0;
      ftl_balance   <= '0;
      dll_balance   <= '0;
      clean_windows <= '0;
      last_error    <= '0;
      error_sum     <= '0;
      dll_run       <= '0;
      dll_run_early <= 1'b0;
    end else begin
      if (window_end) begin
        if (error_sign != 2'sd0)
          last_error <= error_sign;
        if (slip)
          clean_windows <= '0;
        else if (clean_windows != CLEAN_WINDOWS)
          clean_windows <= clean_windows + 4'd1;
      end

      if (!lock)
        error_sum <= '0;
      else if (window_end)
        error_sum <= error_sum_next;

      if (dll_decision && dll_balance != 10'sd511 && dll_balance != -10'sd511)
        dll_balance <= dll_balance + (early_q ? -10'sd1 : 10'sd1);

      if (dll_decision) begin
        dll_run_early <= early_q;
        if (dll_run == '0 || early_q != dll_run_early)
          dll_run <= 9'd1;
        else if (!dll_run_long)
          dll_run <= dll_run + 9'd1;
      end

      if (ftl_decision) begin
        updates     <= updates + 5'd1;
        ftl_balance <= ftl_balance_now;
      end

      if (block_end) begin
        if (ftl_balanced && dll_balanced && clean_windows == CLEAN_WINDOWS && !slip)
          lock <= 1'b1;
        ftl_balance <= '0;
        dll_balance <= '0;
      end

      if (loss)
        lock <= 1'b0;
    end
  end

endmodule
