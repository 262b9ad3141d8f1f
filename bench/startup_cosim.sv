`timescale 1ps / 1ps

// Logic for the start-up run under d_cosim: a cold start from reset, with enable and start in one
// register write, so that the analog side and the start-up begin at the same reference edge.
// The output vector is split into two ports, because the Icarus shim carries each port in one
// 32-bit word. Declared high part first, the ports form one d_cosim output vector, top bit first.
module startup_cosim #(
  parameter int NSEL        = 2,
  parameter int GATE_LOG2   = 2,
  parameter int FTL_SHIFT   = 4,
  parameter int DLL_SHIFT   = 3,
  parameter int AFTER_BANDS = 5
) (
  input  logic [3:0]   din,        // {early, clk_div, rst_n, clk_ref}
  output logic [36:32] dout_high,  // {searched, settle, cal_fail, lol, lock}
  output logic [31:0]  dout_low    // {enable, div_n, bbpd_sel, repinj_stretch, en_pd, en_short,
                                   //  pg_width, dcdl_fine, dcdl_coarse, fine, band}
);

  logic clk_ref;
  logic rst_n;

  assign clk_ref = din[0];
  assign rst_n   = din[1];

  // Register writes after reset: LOOP, then CTRL with enable and start
  localparam logic [15:0] LOOP_VALUE  = 16'(GATE_LOG2 | (FTL_SHIFT << 3) | (DLL_SHIFT << 7));
  localparam logic [15:0] START_VALUE = 16'(1 | (NSEL << 2) | (1 << 5));

  logic [7:0]  step;
  logic        reg_we;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      step      <= 8'd0;
      reg_we    <= 1'b0;
      reg_addr  <= 4'd0;
      reg_wdata <= 16'd0;
    end else begin
      if (step != 8'd255)
        step <= step + 8'd1;
      reg_we <= (step == 8'd3) || (step == 8'd4);
      case (step)
        8'd3:    begin reg_addr <= 4'd1; reg_wdata <= LOOP_VALUE; end
        8'd4:    begin reg_addr <= 4'd0; reg_wdata <= START_VALUE; end
        default: begin reg_addr <= 4'd0; reg_wdata <= 16'd0; end
      endcase
    end
  end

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
    .clk_ref(clk_ref), .rst_n(rst_n), .clk_div(din[2]), .early(din[3]),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .band(band), .fine(fine), .dcdl_coarse(dcdl_coarse), .dcdl_fine(dcdl_fine),
    .pg_width(pg_width), .en_short(en_short), .en_pd(en_pd), .repinj_stretch(repinj_stretch),
    .bbpd_sel(bbpd_sel), .div_n(div_n), .enable(enable), .settle(settle), .lock(lock), .lol(lol),
    .cal_fail(cal_fail)
  );

  // Band search done
  // searched rises AFTER_BANDS reference cycles after the band search has loaded its band, so that
  // the run ends with that band running.
  logic   searched = 1'b0;
  integer after    = -1;

  always @(posedge clk_ref) begin
    #1000;
    if (after < 0 && ctrl.state == 3'd2 && ctrl.acquire.phase != 2'd0)
      after = 0;
    else if (after >= 0 && after < AFTER_BANDS)
      after = after + 1;
    if (after == AFTER_BANDS)
      searched = 1'b1;
  end

  assign dout_high = {searched, settle, cal_fail, lol, lock};
  assign dout_low  = {enable, div_n, bbpd_sel, repinj_stretch, en_pd, en_short, pg_width, dcdl_fine,
                      dcdl_coarse, fine, band};

  // Every cycle's state and every count, 1 ns after the reference edge
  integer cycle = 0;
  integer trace_file;

  initial begin
    trace_file = $fopen("startup_logic.txt", "w");
    $fwrite(trace_file, "cycle state phase enable settle band fine window_end window_count\n");
  end

  always @(posedge clk_ref) begin
    #1000;
    $fwrite(trace_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d\n", cycle, ctrl.state, ctrl.acquire.phase, enable,
            settle, band, fine,
            ctrl.window_end, ctrl.window_count);
    $fflush(trace_file);
    cycle = cycle + 1;
  end

endmodule
