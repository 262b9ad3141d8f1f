`timescale 1ns / 1fs

// Tracking bench: agoria_ctrl against a behavioural ring, DCDL and detector
module track_tb;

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

  // Plant
  // Ring: f = top / (1 + band_step band) (1 + fine_lsb (fine - 128)). The edge before pulse k+1 has
  // error e[k+1] = (1 - beta)(e[k] + dT) + (N - 1) dT after an injected pulse and e[k] + N dT after a
  // skipped one, with dT the free-running period error. The detector samples the level of fb or
  // of the stretched repinj at refd, with Gaussian timing noise.
  real f_top;
  real band_step     = 0.07;
  real fine_lsb      = 0.00045;
  real beta          = 0.5;
  real t_inject      = 3.0;     // ns after the reference edge
  real repinj_offset = 0.002;
  real jitter        = 0.001;   // rms, ns
  real dcdl_base     = 0.3;
  real coarse_step   = 0.15;
  real fine_step     = 0.003;
  int  n_ratio       = 10;
  int  seed          = 7;
  real div_delay     = 3.7;     // divider edge after the reference edge, in lock
  real div_jitter    = 0.0;     // peak, ns
  int  div_seed      = 3;

  real e_next;
  bit  injected_before;
  int  slips;
  int  cycle;
  real refd_error [$];
  real last_refd;
  real last_target;
  bit  last_clean;
  bit  skip_history [2];

  function automatic real ring_frequency(input int b, input int f);
    return f_top / (1.0 + band_step * b) * (1.0 + fine_lsb * (f - 128));
  endfunction

  function automatic real refd_delay(input int c, input int f);
    return dcdl_base + c * coarse_step + f * fine_step;
  endfunction

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000) / 1000.0;
  endfunction

  // Ring edges near refd in cycle k, relative to reference edge k
  function automatic bit fb_level(input real t, input real e_opt, input real e_inj, input real period);
    real edges [8];
    real latest;
    for (int m = 0; m < 4; m++)
      edges[m] = t_inject - period + e_opt - m * period;
    for (int m = 0; m < 4; m++)
      edges[4 + m] = t_inject + e_inj + m * period;
    latest = -100.0;
    foreach (edges[i])
      if (edges[i] <= t && edges[i] > latest)
        latest = edges[i];
    return (t - latest) < period / 2.0;
  endfunction

  always @(posedge clk_ref) begin
    real period, t_out, d_t, e_k, c_inj, e_inj, e_fallback, t_refd, sample, target;
    bit  inject, level;
    #0.001;
    cycle++;
    t_out  = 10.0 / n_ratio;
    period = 1.0 / ring_frequency(band, fine);
    d_t    = period - t_out;
    inject = en_short || en_pd;

    // Ring locks near its steady state when injection starts
    if (!injected_before)
      e_next = (n_ratio - beta) * d_t / beta;
    e_k        = e_next;
    c_inj      = e_k + d_t;
    e_inj      = inject ? (1.0 - beta) * c_inj : c_inj;
    e_fallback = e_inj + d_t;
    e_next     = e_inj + (n_ratio - 1) * d_t;
    if (injected_before && (e_k > t_out / 4.0 || e_k < -t_out / 4.0))
      slips++;
    injected_before = inject || repinj_stretch || bbpd_sel;

    // Detector
    t_refd = refd_delay(dcdl_coarse, dcdl_fine);
    sample = t_refd + jitter * gauss();
    if (bbpd_sel)
      level = fb_level(sample, e_k, e_inj, period);
    else
      level = (sample >= t_inject + repinj_offset) && (sample < 6.0);
    early <= #(t_refd - 0.001) level;

    // refd against the tracked edge, leaving out the skipped cycle and the two after it
    target     = dut.ctrl_mode ? t_inject + t_out + e_fallback : t_inject - t_out + e_k;
    last_clean = inject && !skip_history[0] && !skip_history[1];
    if (last_clean && dut.state == 3'd4)
      refd_error.push_back(t_refd - target);
    if (refd_error.size() > 200)
      void'(refd_error.pop_front());
    skip_history[1] = skip_history[0];
    skip_history[0] = bbpd_sel && !en_short;
  end

  // Divider: free-running with injection off, one edge per reference cycle once injected. The
  // edge may be placed on the next sampling edge, with jitter, so that a window can count one extra.
  always begin
    if (enable && (en_short || en_pd || repinj_stretch || bbpd_sel)) begin
      real delay;
      @(posedge clk_ref);
      delay = div_delay + div_jitter * ($dist_uniform(div_seed, -1000, 1000) / 1000.0);
      clk_div <= #(delay) 1'b1;
      clk_div <= #(delay + 4.0) 1'b0;
    end else if (enable) begin
      #(n_ratio / ring_frequency(band, fine) / 2.0) clk_div = ~clk_div;
    end else
      #1.0;
  end

  // Checks
  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge clk_ref);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    @(negedge clk_ref);
    reg_addr = address;
    @(negedge clk_ref);
    value = reg_rdata;
  endtask

  // Fine code at which the ring runs at N times the reference in the given band
  function automatic real ideal_fine(input int b);
    real target;
    target = n_ratio * 0.1;
    return 128.0 + (target * (1.0 + band_step * b) / f_top - 1.0) / fine_lsb;
  endfunction

  task automatic run_case(
    input string name,
    input bit    mode,
    input int    n_select,
    input bit    preload,
    input real   error_pct,      // preload: ring frequency error at the preset fine code
    input real   phase_ps,       // preload: refd offset from the tracked edge
    input int    gate_log2,
    input real   top_ghz,
    input real   inject_ns,
    input int    outcome,        // 0 lock, 1 cal_fail, 2 range_fail
    input real   run_us
  );
    int          preset_band;
    int          preset_fine;
    real         fine_target;
    real         t_out;
    real         edge_time;
    int          position;
    real         lock_time;
    real         started;
    real         worst;
    real         sum;
    real         frequency_error;
    logic [15:0] status;
    bit          lol_seen;
    int          settle_startup;
    int          settle_outside;

    n_ratio  = (n_select == 0) ? 8 : (n_select == 1) ? 10 : 12;
    t_out    = 10.0 / n_ratio;
    f_top    = top_ghz;
    t_inject = inject_ns;
    injected_before = 1'b0;
    slips    = 0;
    refd_error.delete();
    skip_history = '{0, 0};

    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);

    // Preset codes for preload: the band that holds the target, fine off by error_pct,
    // refd phase_ps from the tracked edge
    preset_band = 0;
    for (int b = 0; b < 16; b++)
      if (ideal_fine(b) > 20.0 && ideal_fine(b) < 235.0)
        preset_band = b;
    fine_target = ideal_fine(preset_band);
    preset_fine = $rtoi(fine_target + error_pct / 100.0 / fine_lsb + 0.5);
    edge_time   = mode ? t_inject + t_out : t_inject - t_out;
    position    = $rtoi((edge_time + phase_ps / 1000.0 - dcdl_base) / fine_step + 0.5);

    write_register(4'd1, 16'(gate_log2 | (4 << 3) | (2 << 7)));
    write_register(4'd2, {15'd0, preload});
    write_register(4'd3, 16'((preset_fine << 4) | preset_band));
    write_register(4'd4, 16'(((position % 50) << 5) | (position / 50)));
    write_register(4'd0, 16'(1 | (mode << 1) | (n_select << 2) | (1 << 4)));
    started = $realtime;
    write_register(4'd0, 16'(1 | (mode << 1) | (n_select << 2) | (1 << 4) | (1 << 5)));

    lock_time = -1.0;
    lol_seen  = 1'b0;
    settle_startup = 0;
    settle_outside = 0;
    repeat ($rtoi(run_us * 100.0)) begin
      @(posedge clk_ref);
      #0.1;
      if (lock && lock_time < 0.0)
        lock_time = ($realtime - started) / 1000.0;
      if (lol)
        lol_seen = 1'b1;
      if (settle && dut.state == 3'd1)
        settle_startup++;
      if (settle && dut.state != 3'd1 && dut.state != 3'd0)
        settle_outside++;
    end
    read_register(4'd5, status);

    if (outcome == 0) begin
      fine_target = ideal_fine(band);
      frequency_error = (ring_frequency(band, fine) / (n_ratio * 0.1) - 1.0) * 100.0;
      worst = 0.0;
      sum   = 0.0;
      foreach (refd_error[i]) begin
        sum += (refd_error[i] < 0.0) ? -refd_error[i] : refd_error[i];
        if (refd_error[i] > worst || -refd_error[i] > worst)
          worst = (refd_error[i] < 0.0) ? -refd_error[i] : refd_error[i];
      end
      $display("%s: lock at %0.2f us, band %0d fine %0d (ideal %0.1f), error %0.3f %%, refd error mean %0.1f ps worst %0.1f ps, coarse %0d",
               name, lock_time, band, fine, fine_target, frequency_error,
               1000.0 * sum / (refd_error.size() > 0 ? refd_error.size() : 1), 1000.0 * worst, dcdl_coarse);
      check(lock && lock_time >= 0.0, {name, ": lock declared"});
      check(!lol_seen, {name, ": no loss of lock"});
      check(!cal_fail && !status[7], {name, ": no calibration or range failure"});
      check(slips == 0, {name, ": ring stayed on its edge"});
      check(settle_outside == 0, {name, ": settle low once start-up ends"});
      check(preload ? settle_startup == 0 : settle_startup >= 100, {name, preload ? ": settle low from a preloaded start"
                                                                   : ": settle high through start-up"});
      check(fine_target - fine <= 1.5 && fine - fine_target <= 1.5, {name, ": fine code within 1.5 LSB of the ideal"});
      check(refd_error.size() >= 50 && worst < 0.015, {name, ": refd within 15 ps of the tracked edge"});
    end else if (outcome == 1) begin
      $display("%s: cal_fail %0d, state %0d", name, cal_fail, status[3:0]);
      check(cal_fail && status[6], {name, ": cal_fail raised"});
      check(status[3:0] == 4'd11 && !en_short && !lock, {name, ": stopped with injection off"});
    end else begin
      $display("%s: range_fail %0d, state %0d, band %0d", name, status[7], status[3:0], band);
      check(status[7] && !cal_fail, {name, ": range_fail raised"});
      check(status[3:0] == 4'd11 && !en_short && !en_pd && !lock, {name, ": stopped with injection off"});
    end
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    if ($value$plusargs("jitter_ps=%f", jitter))
      jitter = jitter / 1000.0;

    //       name                     mode n  pre  err    phase G  top   inject outcome run
    run_case("preload optimal +0.3%",  0,  1, 1,  0.3,   150.0, 2, 1.80, 3.0,   0,     40.0);
    run_case("preload optimal -0.3%",  0,  1, 1, -0.3,  -150.0, 2, 1.80, 3.0,   0,     40.0);
    run_case("preload fallback +0.3%", 1,  1, 1,  0.3,  -150.0, 2, 1.80, 3.0,   0,     40.0);
    run_case("preload fallback -0.3%", 1,  1, 1, -0.3,   150.0, 2, 1.80, 3.0,   0,     40.0);
    run_case("preload optimal G=8 N=12", 0, 2, 1, 0.3,  100.0, 3, 1.80, 3.0,   0,     60.0);
    run_case("cold start optimal N=12", 0,  2, 0,  0.0,    0.0, 2, 1.83, 3.0,   0,     60.0);
    run_case("cold start fallback N=8", 1,  0, 0,  0.0,    0.0, 2, 1.50, 2.6,   0,     60.0);
    run_case("cold start optimal N=10", 0,  1, 0,  0.0,    0.0, 2, 1.70, 3.4,   0,     60.0);
    div_delay  = 10.0;
    div_jitter = 0.08;
    run_case("divider edge on the sampling edge", 0, 1, 1, 0.1, 50.0, 2, 1.80, 3.0, 0,     40.0);
    div_delay  = 3.7;
    div_jitter = 0.0;
    run_case("repinj out of DCDL range", 0, 1, 0,  0.0,    0.0, 2, 1.80, 5.5,   1,     40.0);
    run_case("DCO too slow",           0,  1, 0,  0.0,    0.0, 2, 0.80, 3.0,   2,     40.0);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
