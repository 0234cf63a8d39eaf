// Runs the sequencer alone and prints every phase edge, for the benches that take its phases as sources.
`timescale 1ns / 1ps

module phases_tb;

  localparam int unsigned FRAMES = 26;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test;
  logic rst, fsh, fpre, s0, pha, phb, inj, sar, tclk;

  sequencer dut (.*);

  // CLOCK AND RESET AS THE BENCH FIXTURE MAKES THEM
  // The fixture's clock crosses mid-rail at 0.1 ns and every 10 ns after, and reset lifts at 5.1 ns.
  initial begin
    test = $test$plusargs("test");
    #0.1 clk = 1'b1;
    forever #5 clk = ~clk;
  end

  initial #5.1 rst_n = 1'b1;

  // EDGES
  initial begin
    $display("start rst=%0d fsh=%0d fpre=%0d s0=%0d pha=%0d phb=%0d inj=%0d sar=%0d tclk=%0d", rst, fsh, fpre, s0,
             pha, phb, inj, sar, tclk);
    #(FRAMES * 200 + 10) $finish;
  end

  always @(rst) $display("edge %0.3f rst %0d", $realtime, rst);
  always @(fsh) $display("edge %0.3f fsh %0d", $realtime, fsh);
  always @(fpre) $display("edge %0.3f fpre %0d", $realtime, fpre);
  always @(s0) $display("edge %0.3f s0 %0d", $realtime, s0);
  always @(pha) $display("edge %0.3f pha %0d", $realtime, pha);
  always @(phb) $display("edge %0.3f phb %0d", $realtime, phb);
  always @(inj) $display("edge %0.3f inj %0d", $realtime, inj);
  always @(sar) $display("edge %0.3f sar %0d", $realtime, sar);
  always @(tclk) $display("edge %0.3f tclk %0d", $realtime, tclk);

endmodule
