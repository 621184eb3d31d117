// Enable sequence of jamgm_seq at 100 MHz, en rising once in each clock phase
`timescale 1ns / 1ps

module jamgm_seq_tb;

  localparam realtime ClockPeriod = 10.0;
  localparam realtime ReleaseMin = 130.0;
  localparam realtime ReleaseMax = 150.0;

  logic clk = 1'b0;
  logic en;
  logic hold;
  logic ready;

  int gated_edges_after_done = 0;

  jamgm_seq dut (
      .clk(clk),
      .en(en),
      .hold(hold),
      .ready(ready)
  );

  always #(ClockPeriod / 2) clk = ~clk;

  always @(posedge dut.gated_clk) if (ready === 1'b1) gated_edges_after_done++;

  always @(hold or ready) begin
    #0.01;
    if (en !== 1'bx && ready !== ~hold)
      $fatal(1, "ready=%b is not the complement of hold=%b at %0.2f ns", ready, hold, $realtime);
  end

  task automatic expect_outputs(input logic hold_expected, input string when);
    if (hold !== hold_expected || ready !== ~hold_expected)
      $fatal(1, "%s: hold=%b ready=%b at %0.1f ns", when, hold, ready, $realtime);
  endtask

  task automatic enable_cycle(input realtime rise_at, input realtime fall_at);
    realtime hold_fell;
    logic clock_at_rise;

    // Power-down
    #(rise_at - $realtime);
    expect_outputs(1'b1, "en low");

    // Release
    en = 1'b1;
    clock_at_rise = clk;
    gated_edges_after_done = 0;
    fork
      @(negedge hold) hold_fell = $realtime;
      #(ReleaseMax + 5.0) $fatal(1, "hold still %b %0.1f ns after en rose", hold, $realtime - rise_at);
    join_any
    disable fork;
    #0.1;
    expect_outputs(1'b0, "after release");
    $display("en rose at %0.1f ns with clk %b, hold fell %0.1f ns later", rise_at, clock_at_rise,
             hold_fell - rise_at);
    if (hold_fell - rise_at < ReleaseMin || hold_fell - rise_at > ReleaseMax)
      $fatal(1, "release outside %0.0f to %0.0f ns", ReleaseMin, ReleaseMax);

    // Released and stopped
    #(fall_at - $realtime);
    expect_outputs(1'b0, "before en falls");
    if (gated_edges_after_done != 0)
      $fatal(1, "%0d gated clock edges after done", gated_edges_after_done);

    // Power-down again
    en = 1'b0;
    #0.1;
    expect_outputs(1'b1, "en low again");
    #(5 * ClockPeriod);
    expect_outputs(1'b1, "en low, clock running");
  endtask

  initial begin
    // en starts unknown, so that its first low level gives the asynchronous reset an edge.
    #1.0 en = 1'b0;

    // clk rises at 5 ns modulo 10 ns
    enable_cycle(43.7, 331.3);
    enable_cycle(417.3, 691.3);

    $display("PASS");
    $finish;
  end

endmodule
