`timescale 1ns / 1ps

// DCDL coarse and fine code with the delay loop's fraction and fine-to-coarse carry
module agoria_dcdl_code #(
  parameter int         CARRY        = 48,
  parameter logic [4:0] RESET_COARSE = 5'd16,
  parameter logic [5:0] RESET_FINE   = 6'd32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [4:0] load_coarse,
  input  logic [5:0] load_fine,
  input  logic [3:0] load_fraction,
  input  logic       step,
  input  logic       step_down,
  input  logic [6:0] step_size,  // in 1/16 LSB
  input  logic       carry_enable,
  input  logic       coarse_step,
  input  logic       coarse_down,
  output logic [4:0] coarse,
  output logic [5:0] fine,
  output logic [3:0] fraction,
  output logic       at_bottom,
  output logic       at_top
);

  localparam logic [10:0] CARRY_UNITS = 11'(CARRY * 16);

  logic [10:0] position;
  logic [10:0] raised;
  logic        overflow;
  logic [4:0]  coarse_next;
  logic [10:0] position_next;

  assign position  = {1'b0, fine, fraction};
  assign raised    = position + {4'd0, step_size};
  assign overflow  = raised[10];

  // Fine overlap as hysteresis: a carry moves the fine code by CARRY, not by its full range
  always_comb begin
    coarse_next   = coarse;
    position_next = position;
    if (step_down) begin
      if (position >= {4'd0, step_size})
        position_next = position - {4'd0, step_size};
      else if (carry_enable && coarse != 5'd0) begin
        coarse_next   = coarse - 5'd1;
        position_next = position + CARRY_UNITS - {4'd0, step_size};
      end else
        position_next = 11'd0;
    end else begin
      if (!overflow)
        position_next = raised;
      else if (carry_enable && coarse != 5'd31) begin
        coarse_next   = coarse + 5'd1;
        position_next = raised - CARRY_UNITS;
      end else
        position_next = 11'd1023;
    end
  end

  // Range ends, one cycle behind the code. Calibration decides only every other cycle, so each of its
  // decisions sees the code that its last step made.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      at_bottom <= 1'b0;
      at_top    <= 1'b0;
    end else begin
      at_bottom <= (coarse == 5'd0) && (fine == 6'd0);
      at_top    <= (coarse == 5'd31) && (fine == 6'd63);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse   <= RESET_COARSE;
      fine     <= RESET_FINE;
      fraction <= 4'd8;
    end else if (load) begin
      coarse   <= load_coarse;
      fine     <= load_fine;
      fraction <= load_fraction;
    end else if (coarse_step) begin
      if (coarse_down && coarse != 5'd0)
        coarse <= coarse - 5'd1;
      else if (!coarse_down && coarse != 5'd31)
        coarse <= coarse + 5'd1;
    end else if (step) begin
      coarse   <= coarse_next;
      fine     <= position_next[9:4];
      fraction <= position_next[3:0];
    end
  end

endmodule
