`timescale 1ns / 1ps

module norsa_seq_cosim (input logic [1:0] drive, output logic [3:0] sense);

  // d_cosim maps the first node of a vector to its highest bit
  norsa_seq sequencer (.clk(drive[1]), .pd(drive[0]), .rst_core(sense[3]), .rst(sense[2]),
                       .ready(sense[1]), .blf(sense[0]));

endmodule
