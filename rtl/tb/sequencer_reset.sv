`timescale 1ns / 1ps

module sequencer_reset;

  localparam real PERIOD = 1000.0;  // 1 MHz, as in the wake bench
  localparam real SETTLE = 20.0;    // allowed for pd to reach the outputs

  // Clock and pd start unknown, as at power-up, and the registers hold no value.
  logic clk = 1'bx;
  logic pd = 1'bx;
  wire  rst_core;
  wire  rst;
  wire  ready;
  wire  blf;

  logic armed = 1'b0;
  int   samples = 0;
  int   unknowns = 0;
  int   readies = 0;

  norsa_seq dut (.clk(clk), .pd(pd), .rst_core(rst_core), .rst(rst), .ready(ready), .blf(blf));

  // UNKNOWN OUTPUTS
  task automatic sample(input string where);
    samples++;
    // Icarus 13 returns true from $isunknown on a known concatenation, so an x or z is found
    // by a reduction XOR instead.
    if ((^{rst_core, rst, ready, blf}) === 1'bx) begin
      unknowns++;
      if (unknowns <= 20)
        $display("unknown output at %0.3f ns (%s): rst_core %b rst %b ready %b blf %b", $realtime,
                 where, rst_core, rst, ready, blf);
    end
  endtask

  always @(rst_core or rst or ready or blf)
    if (armed)
      sample("output change");

  always @(clk)
    if (armed) begin
      #(SETTLE);
      sample("clock");
    end

  always @(posedge ready) readies++;

  // CLOCK
  task automatic run_clock(input int cycles);
    repeat (2 * cycles) #(PERIOD / 2) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  endtask

  // SEQUENCE
  initial begin
    #(3 * PERIOD);
    fork
      run_clock(5);
      begin
        #(2.3 * PERIOD);
        pd = 1'b1;
        #(SETTLE);
        armed = 1'b1;
        sample("pd rise");
      end
    join

    // pd falls with the clock stopped, then the sequence runs to ready
    pd = 1'b0;
    #(PERIOD);
    run_clock(25);

    // Pulse shorter than a clock, inside a high phase
    fork
      run_clock(25);
      begin
        #(0.6 * PERIOD);
        pd = 1'b1;
        #(10.0);
        pd = 1'b0;
        #(SETTLE);
        sample("short pd");
      end
    join

    // pd across several edges, falling close before an edge
    fork
      run_clock(30);
      begin
        #(0.7 * PERIOD);
        pd = 1'b1;
        #(SETTLE);
        sample("long pd");
        #(3 * PERIOD - SETTLE - 5.0);
        pd = 1'b0;
      end
    join

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknowns);

    // A run that never reached ready says nothing about its outputs.
    if (readies != 3)
      $fatal(1, "ready rose %0d times, 3 expected", readies);
    $finish;
  end

endmodule
