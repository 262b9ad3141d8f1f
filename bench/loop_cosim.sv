`timescale 1ps / 1ps

// Logic for the loop runs under d_cosim.
// A fresh run writes the registers after reset and starts the preloaded loop from preset codes. A run
// that continues another restores the controller's whole state by hierarchical assignment before its
// first reference edge and writes no register. The state of every cycle can be written out, so that
// the next run can continue from any of them.
module loop_logic #(
  parameter int PRESET_BAND   = 8,
  parameter int PRESET_FINE   = 100,
  parameter int PRESET_COARSE = 16,
  parameter int PRESET_DFINE  = 32,
  parameter int MODE          = 0,
  parameter int NSEL          = 1,
  parameter int GATE_LOG2     = 2,
  parameter int FTL_SHIFT     = 4,
  parameter int DLL_SHIFT     = 3,
  parameter int START_DELAY   = 30
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        clk_div,
  input  logic        early,
  output logic [35:0] outputs
);

  // Register writes after reset
  // CTRL first enables the analog side with the preset codes, and START_DELAY cycles later the last
  // write starts the preloaded loop. Relock stays off so that a loss of lock is reported rather than
  // sending the run back to acquisition.
  localparam logic [15:0] CTRL_VALUE = 16'(1 | (MODE << 1) | (NSEL << 2));
  localparam logic [15:0] LOOP_VALUE = 16'(GATE_LOG2 | (FTL_SHIFT << 3) | (DLL_SHIFT << 7));

  logic [7:0]  step;
  logic        reg_we;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;

`ifdef LOOP_RESTORE
  assign reg_we    = 1'b0;
  assign reg_addr  = 4'd0;
  assign reg_wdata = 16'd0;
`else
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      step      <= 8'd0;
      reg_we    <= 1'b0;
      reg_addr  <= 4'd0;
      reg_wdata <= 16'd0;
    end else begin
      if (step != 8'd255)
        step <= step + 8'd1;
      reg_we <= ((step >= 8'd3) && (step <= 8'd7)) || (step == 8'(8 + START_DELAY));
      if (step == 8'(8 + START_DELAY)) begin
        reg_addr  <= 4'd0;
        reg_wdata <= CTRL_VALUE | 16'h0020;
      end else begin
        case (step)
          8'd3:    begin reg_addr <= 4'd0; reg_wdata <= CTRL_VALUE; end
          8'd4:    begin reg_addr <= 4'd1; reg_wdata <= LOOP_VALUE; end
          8'd5:    begin reg_addr <= 4'd2; reg_wdata <= 16'd1; end
          8'd6:    begin reg_addr <= 4'd3; reg_wdata <= 16'((PRESET_FINE << 4) | PRESET_BAND); end
          8'd7:    begin reg_addr <= 4'd4; reg_wdata <= 16'((PRESET_DFINE << 5) | PRESET_COARSE); end
          default: begin reg_addr <= 4'd0; reg_wdata <= 16'd0; end
        endcase
      end
    end
  end
`endif

  // Controller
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

  agoria_ctrl ctrl (
    .clk_ref(clk_ref), .rst_n(rst_n), .clk_div(clk_div), .early(early),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .band(band), .fine(fine), .dcdl_coarse(dcdl_coarse), .dcdl_fine(dcdl_fine),
    .pg_width(pg_width), .en_short(en_short), .en_pd(en_pd), .repinj_stretch(repinj_stretch),
    .bbpd_sel(bbpd_sel), .div_n(div_n), .enable(enable), .settle(settle), .lock(lock), .lol(lol),
    .cal_fail(cal_fail)
  );

  assign outputs = {settle, cal_fail, lol, lock, enable, div_n, bbpd_sel, repinj_stretch, en_pd, en_short,
                    pg_width, dcdl_fine, dcdl_coarse, fine, band};

  // Reference cycles since the start, carried over by a restore
  integer cycle;

`ifndef LOOP_RESTORE
  initial cycle = 0;
`endif

  always @(posedge clk_ref)
    cycle <= cycle + 1;

  // State of every cycle, 1 ns after its reference edge
`ifdef LOOP_DUMP
  integer dump_file;

  initial dump_file = $fopen("logic_state.txt", "w");

  always @(posedge clk_ref) begin
    #1000;
    `include "logic_dump.svh"
  end
`endif

  // Restore before the first reference edge, again if a reset edge arrives first
`ifdef LOOP_RESTORE
  `include "logic_restore.svh"

  initial restore_state();

  always @(posedge rst_n)
    if (cycle == RESTORED_CYCLE)
      restore_state();
`endif

endmodule


// Whole loop on transistors: the logic alone
// The output vector is split into two ports because the Icarus shim of ngspice 45 carries each
// port in one 32-bit word and hangs on a wider port. Declared high part first, the ports form one
// d_cosim output vector, listed from its top bit down.
module loop_cosim #(
  parameter int PRESET_BAND   = 8,
  parameter int PRESET_FINE   = 100,
  parameter int PRESET_COARSE = 16,
  parameter int PRESET_DFINE  = 32,
  parameter int MODE          = 0,
  parameter int NSEL          = 1,
  parameter int GATE_LOG2     = 2,
  parameter int FTL_SHIFT     = 4,
  parameter int DLL_SHIFT     = 3,
  parameter int START_DELAY   = 30
) (
  input  logic [3:0]   din,        // {early, clk_div, rst_n, clk_ref}
  output logic [35:32] dout_high,  // {settle, cal_fail, lol, lock}
  output logic [31:0]  dout_low    // {enable, div_n, bbpd_sel, repinj_stretch, en_pd, en_short,
                                   //  pg_width, dcdl_fine, dcdl_coarse, fine, band}
);

  logic [35:0] outputs;

  loop_logic #(
    .PRESET_BAND(PRESET_BAND), .PRESET_FINE(PRESET_FINE), .PRESET_COARSE(PRESET_COARSE),
    .PRESET_DFINE(PRESET_DFINE), .MODE(MODE), .NSEL(NSEL), .GATE_LOG2(GATE_LOG2),
    .FTL_SHIFT(FTL_SHIFT), .DLL_SHIFT(DLL_SHIFT), .START_DELAY(START_DELAY)
  ) logic_block (
    .clk_ref(din[0]), .rst_n(din[1]), .clk_div(din[2]), .early(din[3]), .outputs(outputs)
  );

  assign {dout_high, dout_low} = outputs;

endmodule


// Settling run: the logic with the behavioural ring and divider
module loop_settle_cosim #(
  parameter int PRESET_BAND   = 8,
  parameter int PRESET_FINE   = 100,
  parameter int PRESET_COARSE = 16,
  parameter int PRESET_DFINE  = 32,
  parameter int MODE          = 0,
  parameter int NSEL          = 1,
  parameter int GATE_LOG2     = 2,
  parameter int FTL_SHIFT     = 4,
  parameter int DLL_SHIFT     = 3,
  parameter int START_DELAY   = 30,
  parameter int N             = 10,
  parameter real F_HZ         = 1.0e9,
  parameter real SLOPE_HZ     = 5.0e5,
  parameter int  FINE_REF     = 128,
  parameter real WINDOW_PS    = 250.0,
  parameter real EDGE_PS      = 40.0,
  parameter real DIV_DELAY_PS = 300.0,
  parameter real THETA0       = 0.0,
  parameter int  SETTLE_WINDOW = 4
) (
  input  logic [4:0]   din,        // {inj, fb, early, rst_n, clk_ref}
  output logic [43:36] dout_ring,  // {settled, div, out300, out240, out180, out120, out060, out000}
  output logic [35:32] dout_high,
  output logic [31:0]  dout_low
);

  logic [35:0] outputs;
  logic [5:0]  nodes;
  logic        div;
  logic        settled = 1'b0;

  loop_logic #(
    .PRESET_BAND(PRESET_BAND), .PRESET_FINE(PRESET_FINE), .PRESET_COARSE(PRESET_COARSE),
    .PRESET_DFINE(PRESET_DFINE), .MODE(MODE), .NSEL(NSEL), .GATE_LOG2(GATE_LOG2),
    .FTL_SHIFT(FTL_SHIFT), .DLL_SHIFT(DLL_SHIFT), .START_DELAY(START_DELAY)
  ) logic_block (
    .clk_ref(din[0]), .rst_n(din[1]), .clk_div(div), .early(din[2]), .outputs(outputs)
  );

  behavioural_ring #(
    .F_HZ(F_HZ), .SLOPE_HZ(SLOPE_HZ), .FINE_REF(FINE_REF), .WINDOW_PS(WINDOW_PS), .EDGE_PS(EDGE_PS),
    .THETA0(THETA0)
  ) ring (
    .inj(din[4]), .fine(outputs[11:4]), .nodes(nodes)
  );

  behavioural_divider #(.N(N), .DELAY_PS(DIV_DELAY_PS)) divider (.fb(din[3]), .div(div));

  assign {dout_high, dout_low} = outputs;
  assign dout_ring = {settled, div, nodes};

  // Settled codes
  // Both loops in their fractional gear, and the DCO code within one LSB of where that stretch began,
  // for SETTLE_WINDOW reference cycles in a row. The flag rises 1.5 ns after a reference edge, after
  // that cycle's state is written, so that a run stopped on it ends with that state.
  integer      steady = 0;
  integer      dco_start;
  integer      dco_now;

  always @(posedge din[0]) begin
    #1500;
    dco_now = 256 * logic_block.ctrl.dco_code.fine + logic_block.ctrl.dco_code.fraction;
    if (logic_block.ctrl.track.ftl_changes >= 2 && logic_block.ctrl.track.dll_changes >= 2
        && (steady == 0 || (dco_now - dco_start <= 256 && dco_start - dco_now <= 256))) begin
      if (steady == 0)
        dco_start = dco_now;
      steady = steady + 1;
    end else
      steady = 0;
    if (steady >= SETTLE_WINDOW)
      settled = 1'b1;
  end

endmodule


// The logic alone from reset through its register writes, for the state that a settling run starts from
module loop_prelude #(
  parameter int PRESET_BAND   = 8,
  parameter int PRESET_FINE   = 100,
  parameter int PRESET_COARSE = 16,
  parameter int PRESET_DFINE  = 32,
  parameter int MODE          = 0,
  parameter int NSEL          = 1,
  parameter int GATE_LOG2     = 2,
  parameter int FTL_SHIFT     = 4,
  parameter int DLL_SHIFT     = 3,
  parameter int START_DELAY   = 30,
  parameter int CYCLES        = 80,
  parameter int EARLY         = 1
);

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst_n   = 1'b1;
  logic [35:0] outputs;

  // Reference at 100 MHz, a divider clock near it
  always #5000 clk_ref = !clk_ref;
  always #4900 clk_div = !clk_div;

  loop_logic #(
    .PRESET_BAND(PRESET_BAND), .PRESET_FINE(PRESET_FINE), .PRESET_COARSE(PRESET_COARSE),
    .PRESET_DFINE(PRESET_DFINE), .MODE(MODE), .NSEL(NSEL), .GATE_LOG2(GATE_LOG2),
    .FTL_SHIFT(FTL_SHIFT), .DLL_SHIFT(DLL_SHIFT), .START_DELAY(START_DELAY)
  ) logic_block (
    .clk_ref(clk_ref), .rst_n(rst_n), .clk_div(clk_div), .early(EARLY[0]), .outputs(outputs)
  );

  // a real reset edge, so that the asynchronous resets fire
  initial begin
    #100 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    #(CYCLES * 10000) $finish;
  end

endmodule
