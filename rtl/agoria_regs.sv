`timescale 1ns / 1ps

// Register block
//
// Reset values
// | Addr | Register  | Reset                                                      |
// |------|-----------|------------------------------------------------------------|
// | 0    | CTRL      | enable 0, mode 0, n_sel 01 (N = 10), auto_relock 1        |
// | 1    | LOOP      | gate_log2 2 (G = 4), ftl_shift 4 (1/16 LSB), dll_shift 3 (1/8 LSB) |
// | 2    | PRESET    | preload 0, hold_ftl 0, hold_dll 0                          |
// | 3    | DCO_CODE  | band 8, fine 100                                           |
// | 4    | DCDL_CODE | coarse 16, fine 32                                         |
//
// DCO_CODE and DCDL_CODE read back the codes being driven. They equal the written values
// while the controller is idle. reg_rdata is registered, so it follows reg_addr by one cycle.
module agoria_regs #(
  parameter logic [3:0] RESET_BAND   = 4'd8,
  parameter logic [7:0] RESET_FINE   = 8'd100,
  parameter logic [4:0] RESET_COARSE = 5'd16,
  parameter logic [5:0] RESET_DFINE  = 6'd32
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  output logic        ctrl_enable,
  output logic        ctrl_mode,
  output logic [1:0]  ctrl_n_select,
  output logic        ctrl_auto_relock,
  output logic        start_pulse,
  output logic [2:0]  gate_log2,
  output logic [3:0]  ftl_shift,
  output logic [1:0]  dll_shift,
  output logic        preload,
  output logic        hold_ftl,
  output logic        hold_dll,
  output logic [3:0]  preset_band,
  output logic [7:0]  preset_fine,
  output logic [4:0]  preset_coarse,
  output logic [5:0]  preset_dfine,

  input  logic [3:0]  status_state,
  input  logic        status_lock,
  input  logic        status_lol,
  input  logic        status_cal_fail,
  input  logic        status_range_fail,
  input  logic [11:0] status_count,
  input  logic [3:0]  live_band,
  input  logic [7:0]  live_fine,
  input  logic [4:0]  live_coarse,
  input  logic [5:0]  live_dfine
);

  localparam logic [3:0] ADDR_CTRL      = 4'd0;
  localparam logic [3:0] ADDR_LOOP      = 4'd1;
  localparam logic [3:0] ADDR_PRESET    = 4'd2;
  localparam logic [3:0] ADDR_DCO_CODE  = 4'd3;
  localparam logic [3:0] ADDR_DCDL_CODE = 4'd4;
  localparam logic [3:0] ADDR_STATUS    = 4'd5;
  localparam logic [3:0] ADDR_COUNT     = 4'd6;

  // Writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl_enable      <= 1'b0;
      ctrl_mode        <= 1'b0;
      ctrl_n_select    <= 2'd1;
      ctrl_auto_relock <= 1'b1;
      start_pulse      <= 1'b0;
      gate_log2        <= 3'd2;
      ftl_shift        <= 4'd4;
      dll_shift        <= 2'd3;
      preload          <= 1'b0;
      hold_ftl         <= 1'b0;
      hold_dll         <= 1'b0;
      preset_band      <= RESET_BAND;
      preset_fine      <= RESET_FINE;
      preset_coarse    <= RESET_COARSE;
      preset_dfine     <= RESET_DFINE;
    end else begin
      start_pulse <= reg_we && (reg_addr == ADDR_CTRL) && reg_wdata[5];
      if (reg_we) begin
        case (reg_addr)
          ADDR_CTRL: begin
            ctrl_enable      <= reg_wdata[0];
            ctrl_mode        <= reg_wdata[1];
            ctrl_n_select    <= reg_wdata[3:2];
            ctrl_auto_relock <= reg_wdata[4];
          end
          ADDR_LOOP: begin
            gate_log2 <= reg_wdata[2:0];
            ftl_shift <= reg_wdata[6:3];
            dll_shift <= reg_wdata[8:7];
          end
          ADDR_PRESET: begin
            preload  <= reg_wdata[0];
            hold_ftl <= reg_wdata[1];
            hold_dll <= reg_wdata[2];
          end
          ADDR_DCO_CODE: begin
            preset_band <= reg_wdata[3:0];
            preset_fine <= reg_wdata[11:4];
          end
          ADDR_DCDL_CODE: begin
            preset_coarse <= reg_wdata[4:0];
            preset_dfine  <= reg_wdata[10:5];
          end
          default: ;
        endcase
      end
    end
  end

  // Registered read
  logic [15:0] read_value;

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:      read_value = {11'd0, ctrl_auto_relock, ctrl_n_select, ctrl_mode, ctrl_enable};
      ADDR_LOOP:      read_value = {7'd0, dll_shift, ftl_shift, gate_log2};
      ADDR_PRESET:    read_value = {13'd0, hold_dll, hold_ftl, preload};
      ADDR_DCO_CODE:  read_value = {4'd0, live_fine, live_band};
      ADDR_DCDL_CODE: read_value = {5'd0, live_dfine, live_coarse};
      ADDR_STATUS:    read_value = {8'd0, status_range_fail, status_cal_fail, status_lol, status_lock,
                                    status_state};
      ADDR_COUNT:     read_value = {4'd0, status_count};
      default:        read_value = 16'd0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reg_rdata <= 16'd0;
    else
      reg_rdata <= read_value;
  end

endmodule
