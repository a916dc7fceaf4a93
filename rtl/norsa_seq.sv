// Wake-up sequencer that releases the core and then rst, and raises ready, after power-down.
module norsa_seq #(parameter int CORE_CYCLES = 3, parameter int RST_CYCLES = 7,
                   parameter int READY_CYCLES = 9)
  (input logic clk, input logic pd, output logic rst_core, output logic rst, output logic ready,
   output logic blf);

  localparam int LAST = RST_CYCLES + READY_CYCLES - 1;
  localparam int WIDTH = $clog2(LAST + 1);

  logic             meta;
  logic             released;     // fall of pd after two flip-flops
  logic [WIDTH-1:0] count;

  // PARAMETER CHECK
  if (CORE_CYCLES < 1 || CORE_CYCLES > RST_CYCLES || READY_CYCLES < 1) begin : bad_counts
    $error("norsa_seq needs 1 <= CORE_CYCLES <= RST_CYCLES and READY_CYCLES of at least 1");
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
      rst_core <= 1'b1;
      rst <= 1'b1;
      ready <= 1'b0;
      blf <= 1'b0;
    end else if (released) begin
      if (count == WIDTH'(CORE_CYCLES - 1))
        rst_core <= 1'b0;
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
