// Self-checking bench of jamgm_seq against a cycle model, RTL or gate-level netlist
`timescale 1ns / 1ps

module jamgm_seq_tb;

  localparam realtime ClockPeriod = 10.0;
  localparam int PrechargeCycles = 7;
  localparam int HoldCycles = 12;
  localparam int ReadyCycles = 16;
  localparam int CountMax = 31;
  // The first gated edge comes 0 to 10 ns after en, and a flag set at a count of N changes its output on
  // gated edge N + 3.
  localparam realtime PrechargeMin = 90.0;
  localparam realtime PrechargeMax = 100.0;
  localparam realtime HoldMin = 140.0;
  localparam realtime HoldMax = 150.0;
  localparam realtime PrechargeBeforeHold = 50.0;
  localparam realtime ReadyAfterHold = 40.0;
  localparam realtime Tolerance = 0.01;
  localparam int PrintedFailures = 30;

  logic clk = 1'b0;
  logic clock_running = 1'b1;
  logic en;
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

  // $isunknown of a concatenation of nets reads 1 in this Icarus, so each output is tested alone.
  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic check_outputs(input logic precharge_expected, input logic hold_expected,
                               input logic ready_expected, input string when);
    if (!known(precharge) || !known(hold) || !known(ready)) unknown_outputs++;
    check(precharge === precharge_expected && hold === hold_expected && ready === ready_expected,
          $sformatf("%s: precharge=%b hold=%b ready=%b, expected %b %b %b", when, precharge, hold, ready,
                    precharge_expected, hold_expected, ready_expected));
  endtask

  // Reference model
  // A cycle model of the sequencer: the flops act on clk falling while en is high and ready is low,
  // and en low clears them at once.
  bit model_sync_first;
  bit model_sync_second;
  int model_count;
  bit model_charged;
  bit model_done;
  bit model_late;
  wire model_precharge = !(model_charged || model_done);
  wire model_hold = !model_done;
  wire model_ready = model_done && model_late;

  task automatic model_reset();
    model_sync_first = 0;
    model_sync_second = 0;
    model_count = 0;
    model_charged = 0;
    model_done = 0;
    model_late = 0;
  endtask

  always @(en) if (en !== 1'b1) model_reset();

  always @(negedge clk) begin
    if (en === 1'b1 && !model_ready) begin
      model_late = model_done && model_count >= ReadyCycles;
      if (model_count >= PrechargeCycles) model_charged = 1;
      if (model_count >= HoldCycles) model_done = 1;
      if (model_sync_second && model_count < CountMax) model_count++;
      model_sync_second = model_sync_first;
      model_sync_first = 1;
    end
  end

  // Outputs against the model, 1 ns after every clk and en edge
  always @(clk or en) begin
    #1.0;
    if (en !== 1'bx) check_outputs(model_precharge, model_hold, model_ready, "against the model");
  end

  // Output events
  realtime en_rose;
  realtime precharge_fell;
  realtime hold_fell;
  realtime ready_rose;
  int output_changes = 0;
  bit ready_settled = 0;

  // Earliest and latest times after en over the full sequences: precharge, hold, ready
  realtime earliest[3] = '{1.0e9, 1.0e9, 1.0e9};
  realtime latest[3] = '{-1.0e9, -1.0e9, -1.0e9};

  task automatic spread(input int index, input realtime after_en);
    if (after_en < earliest[index]) earliest[index] = after_en;
    if (after_en > latest[index]) latest[index] = after_en;
  endtask

  always @(posedge en) begin
    en_rose = $realtime;
    precharge_fell = -1.0;
    hold_fell = -1.0;
    ready_rose = -1.0;
  end
  always @(precharge or hold or ready) output_changes++;
  always @(negedge precharge) precharge_fell = $realtime;
  always @(negedge hold) hold_fell = $realtime;

  // precharge falls before hold and rises again only when en falls
  always @(negedge precharge) begin
    if (en === 1'b1) check(hold === 1'b1, "precharge fell with hold low");
  end
  always @(posedge precharge) check(en !== 1'b1, "precharge rose with en high");

  always @(negedge hold) begin
    if (en === 1'b1) check(precharge === 1'b0, "hold fell with precharge high");
  end

  always @(posedge ready) begin
    ready_rose = $realtime;
    check(hold === 1'b0, "ready rose with hold high");
    check(precharge === 1'b0, "ready rose with precharge high");
    #0.5 ready_settled = ready;
  end

  always @(negedge ready or negedge en) ready_settled = 0;

  always @(posedge dut.gated_clk) check(!ready_settled, "gated clock edge after ready");

  // Stimulus
  task automatic wait_until(input realtime at);
    if (at > $realtime) #(at - $realtime);
  endtask

  task automatic wait_for_ready(input realtime limit);
    fork
      @(posedge ready);
      #(limit);
    join_any
    disable fork;
  endtask

  // Phase of clk from its rising edges at 5 ns modulo 10 ns
  function automatic realtime next_rise_after(input realtime at, input realtime offset);
    return 5.0 + ClockPeriod * $ceil((at - 5.0) / ClockPeriod) + offset;
  endfunction

  task automatic full_sequence(input realtime offset);
    realtime rise_at = next_rise_after($realtime + 20.0, offset);

    wait_until(rise_at);
    en = 1'b1;
    wait_for_ready(400.0);
    #1.0;
    check_outputs(1'b0, 1'b0, 1'b1, "after ready");
    check(precharge_fell - en_rose >= PrechargeMin - Tolerance &&
          precharge_fell - en_rose <= PrechargeMax + Tolerance,
          $sformatf("precharge fell %0.3f ns after en", precharge_fell - en_rose));
    check(hold_fell - en_rose >= HoldMin - Tolerance && hold_fell - en_rose <= HoldMax + Tolerance,
          $sformatf("hold fell %0.3f ns after en", hold_fell - en_rose));
    check(hold_fell - precharge_fell >= PrechargeBeforeHold - Tolerance &&
          hold_fell - precharge_fell <= PrechargeBeforeHold + Tolerance,
          $sformatf("precharge fell %0.3f ns before hold", hold_fell - precharge_fell));
    spread(0, precharge_fell - en_rose);
    spread(1, hold_fell - en_rose);
    spread(2, ready_rose - en_rose);
    check(ready_rose - hold_fell >= ReadyAfterHold - Tolerance &&
          ready_rose - hold_fell <= ReadyAfterHold + Tolerance,
          $sformatf("ready rose %0.3f ns after hold fell", ready_rose - hold_fell));

    // Released and stopped
    #(6 * ClockPeriod);
    check_outputs(1'b0, 1'b0, 1'b1, "ready held");

    en = 1'b0;
    #0.1;
    check_outputs(1'b1, 1'b1, 1'b0, "en fell after ready");
    #(4 * ClockPeriod);
  endtask

  task automatic glitch(input realtime offset, input realtime width);
    int changes_before;

    wait_until(next_rise_after($realtime + 20.0, offset));
    changes_before = output_changes;
    en = 1'b1;
    #(width);
    en = 1'b0;
    #(4 * ClockPeriod);
    check(output_changes == changes_before,
          $sformatf("outputs changed on a %0.2f ns en pulse at offset %0.2f ns", width, offset));
    check_outputs(1'b1, 1'b1, 1'b0, "after an en pulse");
  endtask

  task automatic early_fall(input realtime offset, input realtime high_time);
    wait_until(next_rise_after($realtime + 20.0, offset));
    en = 1'b1;
    #(high_time);
    en = 1'b0;
    #0.1;
    check_outputs(1'b1, 1'b1, 1'b0, $sformatf("en fell %0.1f ns after rising", high_time));
    #(4 * ClockPeriod);
    check_outputs(1'b1, 1'b1, 1'b0, "en low, clock running");
  endtask

  task automatic clock_stop(input logic level, input realtime after_en, input realtime stopped_for);
    int changes_before;

    wait_until(next_rise_after($realtime + 20.0, 2.125));
    en = 1'b1;
    #(after_en);
    do @(clk); while (clk !== level);
    #0.5;
    clock_running = 1'b0;
    changes_before = output_changes;
    #(stopped_for);
    check(output_changes == changes_before,
          $sformatf("outputs changed with clk stopped %b at %0.1f ns after en", level, after_en));
    clock_running = 1'b1;
    wait_for_ready(400.0);
    #1.0;
    check_outputs(1'b0, 1'b0, 1'b1, "ready after a clock stop");
    check(ready_rose - hold_fell >= ReadyAfterHold - Tolerance,
          $sformatf("ready rose %0.3f ns after hold fell", ready_rose - hold_fell));
    check(precharge_fell >= 0.0 && hold_fell - precharge_fell >= PrechargeBeforeHold - Tolerance,
          $sformatf("precharge fell %0.3f ns before hold after a clock stop", hold_fell - precharge_fell));

    // Stop and restart after ready
    #(3 * ClockPeriod + 0.5);
    clock_running = 1'b0;
    #(stopped_for);
    clock_running = 1'b1;
    #(4 * ClockPeriod);
    check_outputs(1'b0, 1'b0, 1'b1, "ready after a clock stop and restart");

    en = 1'b0;
    #(4 * ClockPeriod);
  endtask

  // Watchdog
  initial begin
    #100_000;
    $fatal(1, "bench still running at %0.0f ns", $realtime);
  end

  initial begin
    static realtime widths[6] = '{3.0, 6.5, 9.5, 11.0, 16.5, 19.5};

    // Reset from an unknown en
    #1.0 en = 1'b0;
    #1.0;
    check_outputs(1'b1, 1'b1, 1'b0, "en low at start");
    #(3 * ClockPeriod);

    // en rising in every phase of clk
    for (int step = 0; step < 40; step++) full_sequence(0.125 + 0.25 * step);

    // en pulses shorter than one and two clock periods
    foreach (widths[index])
      for (int step = 0; step < 8; step++) glitch(0.375 + 1.25 * step, widths[index]);

    // en falling during the count, around hold and before ready
    foreach (widths[index]) early_fall(1.125 + 1.5 * index, 30.0 + 20.0 * index);
    for (int step = 0; step < 8; step++) early_fall(0.625 + 1.25 * step, 143.0 + step);
    for (int step = 0; step < 8; step++) early_fall(0.625 + 1.25 * step, 248.0 + 1.5 * step);
    full_sequence(4.375);

    // clk stopped high and low and restarted
    clock_stop(1'b1, 40.0, 57.3);
    clock_stop(1'b0, 40.0, 57.3);
    clock_stop(1'b1, 143.0, 33.3);
    clock_stop(1'b0, 180.0, 33.3);

    $display({"full sequences: precharge fell %0.3f to %0.3f, hold fell %0.3f to %0.3f, ",
              "ready rose %0.3f to %0.3f ns after en"},
             earliest[0], latest[0], earliest[1], latest[1], earliest[2], latest[2]);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
