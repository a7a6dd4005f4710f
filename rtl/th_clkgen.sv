`timescale 1ns/1ps
// th_clkgen: phase generator of the th track-and-hold.
//
// clk = 32 x fs (160 MHz at fs = 5 MS/s), one tick = 6.25 ns, one frame = 32 ticks.
// Tick t starts at the clk rising edge that loads tick counter value t; every output is a
// flip-flop output and changes only on that edge (or on the asynchronous reset), so no
// output can glitch.
//
//   tick   0        1              16            17        18 .. 31
//   edge   p2 falls p1, p1e rise   p1e falls     p1 falls  p2 high (hold, 14 ticks)
//                                  (sample)
//
//   p1  high ticks 1..16, p1e high ticks 1..15, p2 high ticks 18..31.
//   p2 is low for one whole tick before p1/p1e rise (tick 0) and after p1 falls (tick 17):
//   the phases never overlap.
//
// Reset: rst_n low asserts asynchronously: within the same instant p1 = p1e = p2 = 0 and
// rst = 1, from any tick of the frame. rst_n's release is synchronised by two flip-flops:
// rst falls at the 3rd clk rising edge after rst_n rises; that edge starts tick 0 (all
// phases low), and the next edge starts tick 1, where p1 and p1e rise: the first phase
// after release is always p1 (track), followed by a full frame. In event simulation a
// rst_n that is low from time zero shows no falling edge: the reset state then appears at
// the first clk rising edge (the synchroniser is cleared synchronously by the low rst_n).
//
// d_cosim (ngspice, simulation="ivlng"): Icarus takes the ports in declaration order, so the
// instance has one input vector [clk rst_n] and one output vector [p1 p1e p2 rst];
// benches/clkgen_cosim.inc holds the instance and its bridges.
module th_clkgen (
    input  logic clk,
    input  logic rst_n,
    output logic p1,
    output logic p1e,
    output logic p2,
    output logic rst
);

  // Reset synchroniser: asynchronous assert, release after two clk edges.
  logic [1:0] sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  wire arst_n = sync[1];

  // rst is its own flip-flop: preset by the synchronised reset, cleared one edge later.
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) rst <= 1'b1;
    else         rst <= 1'b0;

  // Tick counter; held at tick 0 while rst is high.
  logic [4:0] tick;
  logic [4:0] tick_next;
  assign tick_next = rst ? 5'd0 : tick + 5'd1;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      tick <= 5'd0;
      p1   <= 1'b0;
      p1e  <= 1'b0;
      p2   <= 1'b0;
    end else begin
      tick <= tick_next;
      p1   <= (tick_next >= 5'd1)  && (tick_next <= 5'd16);
      p1e  <= (tick_next >= 5'd1)  && (tick_next <= 5'd15);
      p2   <= (tick_next >= 5'd18);
    end

endmodule
