// Power-up sequencer of Jamgm.
//
// While en is low every flop is held in reset and the clock is stopped at one kit gate, so the block
// draws only leakage. When en rises, we synchronise it in two flops and count HOLD_CYCLES gated clock
// edges, then set done, which drops hold, raises ready and stops the clock again. done is the only
// state behind the outputs, and the count is compared with at-least, so once en is low every flop is
// cleared and no power-up state can stick. en low is the only reset: if the supplies rise with en high,
// done can power up set and hold drops at once, so en must be held low until avdd and dvdd are valid.

module jamgm_seq #(
    parameter int HOLD_CYCLES = 12
) (
    input  logic clk,
    input  logic en,
    output logic hold,
    output logic ready
);

  localparam int CountWidth = $clog2(HOLD_CYCLES + 1);

  logic                  clk_enabled;
  logic                  gated_clk;
  logic                  sync_first;
  logic                  sync_second;
  logic [CountWidth-1:0] count;
  logic [CountWidth-1:0] count_next;
  logic                  done;

  // Clock gates
  // The gates are kit cells so that synthesis keeps them and puts no buffer on clk. clk goes on B,
  // the NMOS next to VSS, so that with en low the toggling clock never reaches the output stage.
  sg13g2_and2_1 u_clk_enable (
      .A(en),
      .B(clk),
      .X(clk_enabled)
  );

  sg13g2_and2_1 u_clk_stop (
      .A(hold),
      .B(clk_enabled),
      .X(gated_clk)
  );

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

  // Done flag
  // Setting done ends the high phase of gated_clk early. Only the counter can miss that short pulse,
  // and the counter is no longer used once done is set.
  always_ff @(posedge gated_clk or negedge en) begin
    if (!en) begin
      done <= 1'b0;
    end else if (count >= HOLD_CYCLES) begin
      done <= 1'b1;
    end
  end

  assign hold  = ~done;
  assign ready = done;

endmodule
