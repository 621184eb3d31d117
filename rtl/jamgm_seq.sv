// Power-up sequencer of Jamgm.
//
// en low resets every flop and stops clk at one kit gate, so the block draws only leakage. After en rises,
// two flops synchronise it and a saturating counter counts the gated clock, which the flops take on the
// falling edge of clk. charged ends the CMFB precharge on the edge after the count reaches
// PRECHARGE_CYCLES, done drops hold on the edge after it reaches HOLD_CYCLES, late raises ready on the edge
// after it reaches READY_CYCLES, and the clock stops while ready is high. en low is the only reset, so en
// must be held low while avdd and dvdd ramp.

module jamgm_seq #(
    parameter int PRECHARGE_CYCLES = 7,
    parameter int HOLD_CYCLES      = 12,
    parameter int READY_CYCLES     = 16
) (
    input  logic clk,
    input  logic en,
    output logic precharge,
    output logic hold,
    output logic ready
);

  localparam int CountWidth = $clog2(READY_CYCLES + 1);

  logic                  clk_enabled_n;
  logic                  running;
  logic                  gated_clk;
  logic                  sync_first;
  logic                  sync_second;
  logic [CountWidth-1:0] count;
  logic [CountWidth-1:0] count_next;
  logic                  charged;
  logic                  done;
  logic                  late;

  // Clock gates
  // The gates are kit cells so that synthesis keeps them and puts no buffer on clk. clk goes on B, the
  // NMOS next to VSS, so that with en low the toggling clock never reaches the output. The first gate is
  // a nand so that the flops see a rising edge only when clk falls: with an and, en rising while clk is
  // high clocked the flops at once and dropped hold up to 5 ns before the 140 ns minimum.
  sg13g2_nand2_1 u_clk_enable (
      .A(en),
      .B(clk),
      .Y(clk_enabled_n)
  );

  sg13g2_and2_1 u_clk_stop (
      .A(running),
      .B(clk_enabled_n),
      .X(gated_clk)
  );

  assign running = ~ready;

  // Enable synchroniser
  always_ff @(posedge gated_clk or negedge en) begin
    if (!en) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;
    end
  end

  // Settle counter
  assign count_next = (count == '1) ? count : count + 1'b1;

  always_ff @(posedge gated_clk or negedge en) begin
    if (!en) begin
      count <= '0;
    end else if (sync_second) begin
      count <= count_next;
    end
  end

  // Precharge, hold and ready flags
  // Raising ready ends the high phase of gated_clk early. The flops have already taken that edge, and
  // none of them is clocked again until en falls.
  always_ff @(posedge gated_clk or negedge en) begin
    if (!en) begin
      charged <= 1'b0;
      done    <= 1'b0;
      late    <= 1'b0;
    end else begin
      if (count >= PRECHARGE_CYCLES) charged <= 1'b1;
      if (count >= HOLD_CYCLES) done <= 1'b1;
      late <= done && count >= READY_CYCLES;
    end
  end

  // done clears precharge too, so a power-up state with done set and charged clear, which stops the clock
  // at once, cannot leave the replica holding the CM loops.
  assign precharge = ~(charged | done);
  assign hold      = ~done;
  assign ready     = done & late;

endmodule
