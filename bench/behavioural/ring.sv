`timescale 1ps / 1fs

// Phase-domain model of the ring oscillator for the loop's settling run.
// The phase advances at the free-running frequency of the fine code, a straight-line fit near the
// preset code. An injection pulse shifts it by the fitted correction w(e) of the ring's timing error
// e at the pulse. We spread the shift over a window rather than jump, so that no phase glitches.
// The six outputs are the ring's nodes, out000 in bit 0 to out300 in bit 5.
module behavioural_ring #(
  parameter real F_HZ      = 1.0e9,
  parameter real SLOPE_HZ  = 5.0e5,
  parameter int  FINE_REF  = 128,
  parameter real WINDOW_PS = 250.0,
  parameter real EDGE_PS   = 40.0,
  parameter real THETA0    = 0.0
) (
  input  logic       inj,
  input  logic [7:0] fine,
  output logic [5:0] nodes
);

  // Fitted correction: e_table and w_table in ps, e ascending
  `include "ring_fit.svh"

  function automatic real w_ps(input real e);
    integer k;
    w_ps = w_table[0];
    if (e >= e_table[FIT_POINTS - 1])
      w_ps = w_table[FIT_POINTS - 1];
    else
      for (k = 0; k < FIT_POINTS - 1; k = k + 1)
        if (e >= e_table[k] && e < e_table[k + 1])
          w_ps = w_table[k] + (w_table[k + 1] - w_table[k]) * (e - e_table[k]) / (e_table[k + 1] - e_table[k]);
  endfunction

  function automatic real period_ps(input integer code);
    period_ps = 1.0e12 / (F_HZ + SLOPE_HZ * (code - FINE_REF));
  endfunction

  real    theta;
  real    t_last;
  real    speed;
  real    window_end;
  real    next_ps;
  real    phase_now;
  real    e;
  real    w;
  real    window;
  integer code;
  integer twelfth;
  integer k;
  bit     injected;

  // State
  // theta counts cycles of out000 from its rising crossing; the analog crossing follows the digital
  // event by EDGE_PS (bridge delay and half its ramp)
  task automatic advance;
    theta  = theta + speed * ($realtime - t_last) / period_ps(code);
    t_last = $realtime;
  endtask

  task automatic drive;
    twelfth = $rtoi($floor(theta * 12.0 + 1.0e-6));
    for (k = 0; k < 6; k = k + 1)
      nodes[k] = (((twelfth - 2 * k) % 12 + 12) % 12) < 6;
  endtask

  initial begin
    theta      = THETA0;
    t_last     = 0.0;
    speed      = 1.0;
    window_end = -1.0;
    code       = FINE_REF;
    drive();
    forever begin
      next_ps = (($floor(theta * 12.0 + 1.0e-6) + 1.0) / 12.0 - theta) * period_ps(code) / speed;
      if (window_end > $realtime && window_end - $realtime < next_ps)
        next_ps = window_end - $realtime;
      if (next_ps < 0.001)
        next_ps = 0.001;
      injected = 0;
      fork
        #(next_ps);
        begin @(posedge inj); injected = 1; end
        @(fine);
      join_any
      disable fork;
      advance();
      if (window_end >= 0.0 && $realtime >= window_end - 0.0005) begin
        speed      = 1.0;
        window_end = -1.0;
      end
      if (injected) begin
        phase_now = theta - $floor(theta + 0.5);
        e         = phase_now * period_ps(code) - EDGE_PS;
        w         = w_ps(e);
        window    = (w > 0.9 * WINDOW_PS) ? w / 0.9 : WINDOW_PS;
        speed     = 1.0 - w / window;
        window_end = $realtime + window;
      end
      if (!$isunknown(fine))
        code = fine;
      drive();
    end
  end

endmodule


// Divider model: one rising div edge every N rising fb edges, about half duty
module behavioural_divider #(
  parameter int  N        = 10,
  parameter real DELAY_PS = 300.0
) (
  input  logic fb,
  output logic div
);

  integer count;

  initial begin
    count = 0;
    div   = 1'b0;
  end

  always @(posedge fb) begin
    count = (count + 1) % N;
    if (count == 0)
      div <= #(DELAY_PS) 1'b1;
    else if (count == N / 2)
      div <= #(DELAY_PS) 1'b0;
  end

endmodule
