// Hodra sequencer reset test

`timescale 1ns / 1ps

module hodra_sequencer_reset_tb;

  localparam real TICK = 3906.25;  // 256 kHz
  localparam int SEED = 23;

  // Every input starts unknown, as at power-up
  logic clk, rst_n, long, freeze;
  logic [7:0] member;
  logic straight, crossed, reset, sample, phi_a, phi_b, precharge;

  hodra_sequencer dut (
      .clk(clk), .rst_n(rst_n), .long(long), .member(member), .freeze(freeze),
      .straight(straight), .crossed(crossed), .reset(reset), .sample(sample),
      .phi_a(phi_a), .phi_b(phi_b), .precharge(precharge)
  );

  // Run the clock while enabled, leaving x at its first rise
  bit clock_running = 1'b0;
  always begin
    #(TICK / 2);
    if (clock_running) clk = clk !== 1'b1;
  end

  int unknown = 0;
  int samples = 0;
  bit watching = 1'b0;
  bit [6:0] seen_low = '0, seen_high = '0;

  string names[7] = '{"precharge", "phi_b", "phi_a", "sample", "reset", "crossed", "straight"};

  function automatic void check_outputs(input string where);
    logic [6:0] outputs;
    outputs = {straight, crossed, reset, sample, phi_a, phi_b, precharge};
    samples++;
    for (int i = 0; i < 7; i++) begin
      if ($isunknown(outputs[i])) begin
        unknown++;
        if (unknown <= 20) $display("  %s = %b at %.3f us, %s", names[i], outputs[i], $realtime / 1000.0, where);
      end
      if (outputs[i] === 1'b0) seen_low[i] = 1'b1;
      if (outputs[i] === 1'b1) seen_high[i] = 1'b1;
    end
  endfunction

  // Sample the outputs four times a tick, never on a clock edge
  initial begin
    #(TICK / 8);
    forever begin
      if (watching) check_outputs("sampled");
      #(TICK / 4);
    end
  end

  function automatic logic random_level();
    case ($urandom_range(3))
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  // Drive the pins with a random mix of 0, 1, x and z, a new mix every tick
  task automatic scramble_inputs(input int ticks);
    repeat (ticks) begin
      long = random_level();
      freeze = random_level();
      for (int i = 0; i < 8; i++) member[i] = random_level();
      #(TICK);
    end
  endtask

  task automatic assert_reset(input string where);
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    check_outputs(where);
  endtask

  // Release rst_n at a random point of a tick, away from both clock edges
  task automatic release_reset();
    #($urandom_range(int'(TICK / 2) - 10, 10));
    rst_n = 1'b1;
  endtask

  initial begin
    int seed;
    seed = SEED;
    void'($urandom(seed));

    // Power up with the clock and every pin unknown
    $display("power-up, pins x, then z, then mixed");
    #(1.3 * TICK);
    clock_running = 1'b1;
    #(2.1 * TICK);
    assert_reset("rst_n asserted with pins x");
    #(4 * TICK);
    long = 1'bz;
    member = 8'bz;
    freeze = 1'bz;
    #(4 * TICK);
    scramble_inputs(6);

    // Drive the pins a tick before release and run both lengths
    long = 1'b0;
    member = 8'd7;
    freeze = 1'b0;
    @(posedge clk);
    release_reset();
    #(2 * 63 * 4 * TICK);
    long = 1'b1;
    member = 8'd70;
    #(2 * 127 * 4 * TICK);
    $display("  %0d unknown so far", unknown);

    // Assert reset in a window, stop the clock and let the pins float
    $display("reset in a window, clock stopped, pins z");
    #(37.3 * TICK);
    assert_reset("rst_n asserted in a window");
    long = 1'bz;
    member = 8'bz;
    freeze = 1'bz;
    @(negedge clk);
    clock_running = 1'b0;
    #(5 * TICK);

    // Drive the clock unknown, then the pins, and release with the clock stopped
    clk = 1'bx;
    scramble_inputs(3);
    clk = 1'b0;
    long = 1'bx;
    member = 8'bx;
    freeze = 1'bx;
    #(3 * TICK);
    long = 1'b1;
    member = 8'd100;
    freeze = 1'b1;
    release_reset();
    #(2 * TICK);
    clock_running = 1'b1;
    #(2 * 127 * 4 * TICK);
    freeze = 1'b0;
    long = 1'b0;
    member = 8'd255;
    #(2 * 63 * 4 * TICK);
    $display("  %0d unknown so far", unknown);

    // Assert reset while the clock is unknown
    $display("reset with the clock x");
    clock_running = 1'b0;
    clk = 1'bx;
    assert_reset("rst_n asserted with the clock x");
    scramble_inputs(4);
    long = 1'b0;
    member = 8'd3;
    freeze = 1'b0;
    clk = 1'b0;
    clock_running = 1'b1;
    @(posedge clk);
    release_reset();
    #(2 * 63 * 4 * TICK);
    watching = 1'b0;

    // Refuse a run in which the outputs did not move
    if (samples < 5000 || seen_low != 7'h7f || seen_high != 7'h7f)
      $fatal(1, "outputs not exercised: %0d samples, seen low %b, seen high %b", samples, seen_low, seen_high);
    $display("%0d samples of 7 outputs", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
