// Reset and power-up states of jamgm_seq, RTL or gate-level netlist (GATE_LEVEL)
`timescale 1ns / 1ps

module jamgm_seq_reset_tb;

  localparam realtime ClockPeriod = 10.0;
  localparam realtime ResetLimit = 1.0;
  localparam int SequenceLimit = 40;
  localparam int StoppedPeriods = 10;
  localparam int CountWidth = 5;
  localparam int States = 2 ** (CountWidth + 5);
  localparam int PrintedFailures = 30;

  logic clk = 1'bx;
  logic clock_running = 1'b0;
  logic en = 1'bx;
  wire  precharge;
  wire  hold;
  wire  ready;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  jamgm_seq dut (
      .clk      (clk),
      .en       (en),
      .precharge(precharge),
      .hold     (hold),
      .ready    (ready)
  );

  always #(ClockPeriod / 2) if (clock_running) clk = ~clk;

  // Bookkeeping
  task automatic check(input bit passed, input string what);
    checks++;
    if (!passed) begin
      failures++;
      if (failures <= PrintedFailures) $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic check_known(input string when);
    checks++;
    if (!known(precharge) || !known(hold) || !known(ready)) begin
      unknown_outputs++;
      failures++;
      if (failures <= PrintedFailures)
        $display("FAIL at %0.3f ns: %s: precharge=%b hold=%b ready=%b", $realtime, when, precharge, hold,
                 ready);
    end
  endtask

  task automatic check_reset(input string when);
    check_known(when);
    check(precharge === 1'b1 && hold === 1'b1 && ready === 1'b0,
          $sformatf("%s: precharge=%b hold=%b ready=%b", when, precharge, hold, ready));
  endtask

  // Gated clock edges while ready is settled high
  bit ready_settled = 0;
  int stopped_edges = 0;

  always @(posedge ready) #0.5 ready_settled = ready;
  always @(negedge ready or negedge en) ready_settled = 0;
  always @(posedge dut.gated_clk) if (ready_settled) stopped_edges++;

  // State loading
  // The RTL flops are variables, which keep a forced value once released. The kit's flops hold their
  // state inside a primitive, so their D pins are forced and one edge is forced on the gated clock.
  logic                  load_sync_first;
  logic                  load_sync_second;
  logic [CountWidth-1:0] load_count;
  logic                  load_charged;
  logic                  load_done;
  logic                  load_late;

`ifdef GATE_LEVEL
  `include "jamgm_seq_flops.svh"
`endif

  task automatic load_state();
`ifdef GATE_LEVEL
    force dut.gated_clk = 1'b0;
    `FORCE_FLOPS
    #0.1 force dut.gated_clk = 1'b1;
    #0.1;
    `RELEASE_FLOPS
    release dut.gated_clk;
`else
    force dut.sync_first = load_sync_first;
    force dut.sync_second = load_sync_second;
    force dut.count = load_count;
    force dut.charged = load_charged;
    force dut.done = load_done;
    force dut.late = load_late;
    #0.1;
    release dut.sync_first;
    release dut.sync_second;
    release dut.count;
    release dut.charged;
    release dut.done;
    release dut.late;
`endif
    #0.1;
  endtask

  function automatic string state_name();
    return $sformatf("sync %b%b count %0d charged %b done %b late %b", load_sync_first, load_sync_second,
                     load_count, load_charged, load_done, load_late);
  endfunction

  task automatic check_loaded();
    check({dut.sync_first, dut.sync_second, dut.count, dut.charged, dut.done, dut.late} ===
          {load_sync_first, load_sync_second, load_count, load_charged, load_done, load_late},
          $sformatf("state not loaded: %s", state_name()));
  endtask

  // Watchdog, about twice the run
  initial begin
    #800_000;
    $fatal(1, "bench still running at %0.0f ns", $realtime);
  end

  initial begin
    static int ready_at_power_up = 0;
    static string power_up_list = "";

    // Unknown start: every flop, en and clk unknown
    #2.0 en = 1'b0;
    #(ResetLimit);
    check_reset("en low from an unknown start");
    #1.0 clk = 1'b0;
    clock_running = 1'b1;
    repeat (10) begin
      @(clk) #1.0;
      check_reset("en low from an unknown start, clock running");
    end

    // Every power-up state with en high and the clock running
    @(negedge clk);
    en = 1'b1;
    for (int state = 0; state < States; state++) begin
      @(posedge clk) #1.0;
      {load_sync_first, load_sync_second, load_count, load_charged, load_done, load_late} = state;
      load_state();
      check_loaded();
      check_known("after loading the state");
      if (load_done && load_late) begin
        ready_at_power_up++;
        power_up_list = {power_up_list, $sformatf(" %0d%0d:%0d:%0d", load_sync_first, load_sync_second,
                                                  load_count, load_charged)};
      end

      repeat (2 * (SequenceLimit - StoppedPeriods)) begin
        @(clk) #1.0;
        check_known($sformatf("sequence from %s", state_name()));
      end
      stopped_edges = 0;
      repeat (2 * StoppedPeriods) begin
        @(clk) #1.0;
        check_known($sformatf("sequence from %s", state_name()));
      end
      check(hold === 1'b0 && ready === 1'b1 && ready_settled && stopped_edges == 0,
            $sformatf("from %s: hold=%b ready=%b and %0d gated edges after %0d clock periods", state_name(),
                      hold, ready, stopped_edges, SequenceLimit));
      check(precharge === 1'b0,
            $sformatf("from %s: precharge=%b after %0d clock periods", state_name(), precharge,
                      SequenceLimit));
    end

    // en falling from every phase with unknown flops
    for (int step = 0; step < 8; step++) begin
      @(posedge clk) #1.0;
      {load_sync_first, load_sync_second, load_count, load_charged, load_done, load_late} = 'x;
      load_state();
      #(0.25 + 1.25 * step);
      en = 1'b0;
      #(ResetLimit);
      check_reset($sformatf("en low with unknown flops, phase step %0d", step));
      repeat (4) begin
        @(clk) #1.0;
        check_reset("en low with unknown flops, clock running");
      end
      en = 1'b1;
    end
    en = 1'b0;

    $display("ready high at power-up in %0d states with done and late set (sync:count:charged):%s",
             ready_at_power_up, power_up_list);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
