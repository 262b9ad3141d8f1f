`timescale 1ns / 1ps

// Reset test: counts unknown output bits of agoria_ctrl in and after reset
module reset_tb;

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst_n = 1'b1;
  logic        early = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;

  logic [15:0] reg_rdata;
  logic [3:0]  band;
  logic [7:0]  fine;
  logic [4:0]  dcdl_coarse;
  logic [5:0]  dcdl_fine;
  logic [1:0]  pg_width;
  logic        en_short;
  logic        en_pd;
  logic        repinj_stretch;
  logic        bbpd_sel;
  logic [1:0]  div_n;
  logic        enable;
  logic        settle;
  logic        lock;
  logic        lol;
  logic        cal_fail;

  agoria_ctrl dut (.*);

  always #5 clk_ref = ~clk_ref;
  always #4.7 clk_div = ~clk_div;

  logic [65:0] outputs;
  assign outputs = {reg_rdata, band, fine, dcdl_coarse, dcdl_fine, pg_width, en_short, en_pd,
                    repinj_stretch, bbpd_sel, div_n, enable, settle, lock, lol, cal_fail};

  function automatic int unknown_bits(input logic [65:0] value);
    int count = 0;
    for (int i = 0; i < 66; i++)
      if ($isunknown(value[i]))
        count++;
    return count;
  endfunction

  int unknowns = 0;

  initial begin
    // In reset, before any clock edge
    #0.5 rst_n = 1'b0;
    #0.5;
    unknowns += unknown_bits(outputs);

    // In reset, after clock edges
    #50;
    unknowns += unknown_bits(outputs);

    // After release
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (8) @(posedge clk_ref);
    #1;
    unknowns += unknown_bits(outputs);

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
