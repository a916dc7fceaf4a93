// Wake-up sequencer that releases rst, holds blf high and then raises ready after power-down.
module norsa_seq #(parameter int RST_CYCLES = 8, parameter int READY_CYCLES = 8)
  (input logic clk, input logic pd, output logic rst, output logic ready, output logic blf);

  localparam int LAST = RST_CYCLES + READY_CYCLES - 1;
  localparam int WIDTH = $clog2(LAST + 1);

  logic             meta;
  logic             released;     // fall of pd after two flip-flops
  logic [WIDTH-1:0] count;

  // PARAMETER CHECK
  if (RST_CYCLES < 1 || READY_CYCLES < 1) begin : bad_counts
    $error("norsa_seq needs RST_CYCLES and READY_CYCLES of at least 1");
  end

  // RELEASE SYNCHRONISER
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      meta <= 1'b0;
      released <= 1'b0;
    end else begin
      meta <= 1'b1;
      released <= meta;
    end
  end

  // CYCLE COUNT
  always_ff @(posedge clk or posedge pd) begin
    if (pd)
      count <= '0;
    else if (released && count != WIDTH'(LAST))
      count <= count + 1'b1;
  end

  // OUTPUTS
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      rst <= 1'b1;
      ready <= 1'b0;
      blf <= 1'b0;
    end else if (released) begin
      if (count == WIDTH'(RST_CYCLES - 1)) begin
        rst <= 1'b0;
        blf <= 1'b1;
      end
      if (count == WIDTH'(LAST)) begin
        ready <= 1'b1;
        blf <= 1'b0;
      end
    end
  end

endmodule
