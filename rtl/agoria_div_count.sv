`timescale 1ns / 1ps

// Divider edge counter and reference-rate count windows
module agoria_div_count (
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        spaced,         // a gap after each window end and restart
  input  logic [1:0]  length_select,  // 0: 64, 1: 128, 2: 512 reference cycles
  output logic        window_end,
  output logic [11:0] window_count,
  output logic [11:0] last_count
);

  // Gray counter in the divider domain
  logic        rst_div_n;
  logic [11:0] div_binary;
  logic [11:0] div_gray;
  logic [11:0] div_binary_next;

  agoria_reset_sync div_reset (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));

  assign div_binary_next = div_binary + 12'd1;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      div_binary <= '0;
      div_gray   <= '0;
    end else begin
      div_binary <= div_binary_next;
      div_gray   <= div_binary_next ^ (div_binary_next >> 1);
    end
  end

  // Two-stage synchronizer into the reference domain
  logic [11:0] gray_meta;
  logic [11:0] gray_sync;
  logic [11:0] ref_binary;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= div_gray;
      gray_sync <= gray_meta;
    end
  end

  for (genvar i = 0; i < 12; i++) begin : gray_decode
    assign ref_binary[i] = ^gray_sync[11:i];
  end

  // The decode is a chain of eleven XORs, so it is registered ahead of the window arithmetic.
  logic [11:0] ref_count;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      ref_count <= '0;
    else
      ref_count <= ref_binary;
  end

  // Count windows
  // The synchronizer and the decode lag by three cycles, so a window's count holds the divider edges
  // up to three cycles before it closes. Acquisition loads a new code three cycles after a window
  // closes, so its windows are spaced by a gap of eight cycles, which keeps the old code out of the
  // next count. Tracking windows are contiguous, so that an error of one at the sampling edge is taken
  // back by the next window.
  localparam logic [3:0] GAP = 4'd8;

  logic [8:0]  timer;
  logic [8:0]  timer_last;
  logic        timer_done;
  logic [3:0]  gap_left;
  logic [11:0] start_value;
  logic [11:0] count_now;

  always_comb begin
    case (length_select)
      2'd0:    timer_last = 9'd63;
      2'd1:    timer_last = 9'd127;
      default: timer_last = 9'd511;
    endcase
  end

  assign timer_done = (timer == timer_last) && (gap_left == 4'd0);
  assign count_now  = ref_count - start_value;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      timer        <= '0;
      gap_left     <= '0;
      start_value  <= '0;
      last_count   <= '0;
      window_end   <= 1'b0;
      window_count <= '0;
    end else begin
      window_end <= timer_done && !restart;
      if (timer_done) begin
        window_count <= count_now;
        last_count   <= count_now;
      end

      if (restart || timer_done) begin
        timer <= '0;
        if (spaced)
          gap_left <= GAP;
        else begin
          gap_left    <= '0;
          start_value <= ref_count;
        end
      end else if (gap_left != 4'd0) begin
        gap_left <= gap_left - 4'd1;
        if (gap_left == 4'd1)
          start_value <= ref_count;
      end else
        timer <= timer + 9'd1;
    end
  end

endmodule
