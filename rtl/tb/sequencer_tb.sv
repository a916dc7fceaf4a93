`timescale 1ns / 1ps

module sequencer_tb;

  localparam int SYNC_STAGES = 2;
  localparam int CORE_CYCLES = 3;
  localparam int RST_CYCLES = 7;
  localparam int READY_CYCLES = 9;
  localparam int CORE_EDGES = SYNC_STAGES + CORE_CYCLES;
  localparam int RELEASE_EDGES = SYNC_STAGES + RST_CYCLES;
  localparam int READY_EDGES = RELEASE_EDGES + READY_CYCLES;

  localparam real PERIOD = 1000.0;      // 1 MHz, as in the wake bench
  localparam real SETTLE = 20.0;        // outputs are compared this long after a pd rise
  localparam real CHECK_PHASE = 600.0;  // and this long after each clock edge
  localparam real GUARD = 5.0;          // closest pd fall to a clock edge
  localparam real NEAR = 50.0;          // edges closer than this count as near

  logic clk = 1'b0;
  logic pd = 1'b1;
  wire  rst_core;
  wire  rst;
  wire  ready;
  wire  blf;

  int seed = 1;
  int cycles = 200000;
  int cycle = 0;
  int checks = 0;
  int failures = 0;

  int rises_in_core = 0;
  int rises_in_rst = 0;
  int rises_in_ready = 0;
  int rises_near_edge = 0;
  int falls_near_edge = 0;
  int short_pulses = 0;
  int long_idles = 0;

  norsa_seq dut (.clk(clk), .pd(pd), .rst_core(rst_core), .rst(rst), .ready(ready), .blf(blf));

  // CLOCK
  // Rising edges fall at 500 ns plus whole periods.
  initial forever #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) cycle++;

  // REFERENCE MODEL
  // The model counts the clock edges seen with pd low since pd was last high. The release takes
  // SYNC_STAGES of them, rst_core then holds for CORE_CYCLES and rst for RST_CYCLES, and ready
  // follows READY_CYCLES after rst.
  // blf is high from the edge on which rst falls to the edge on which ready rises.
  int edges = 0;

  always @(posedge pd) edges = 0;

  always @(posedge clk) begin
    if (pd)
      edges = 0;
    else if (edges < READY_EDGES)
      edges = edges + 1;
  end

  function automatic logic model_rst_core();
    return pd || edges < CORE_EDGES;
  endfunction

  function automatic logic model_rst();
    return pd || edges < RELEASE_EDGES;
  endfunction

  function automatic logic model_ready();
    return !pd && edges >= READY_EDGES;
  endfunction

  function automatic logic model_blf();
    return !pd && edges >= RELEASE_EDGES && edges < READY_EDGES;
  endfunction

  // COMPARISON
  task automatic check(input string where);
    logic want_rst_core;
    logic want_rst;
    logic want_ready;
    logic want_blf;
    want_rst_core = model_rst_core();
    want_rst = model_rst();
    want_ready = model_ready();
    want_blf = model_blf();
    checks++;
    if (rst_core !== want_rst_core || rst !== want_rst || ready !== want_ready
        || blf !== want_blf) begin
      failures++;
      if (failures <= 20)
        $display({"mismatch at %0.3f ns (%s): rst_core %b rst %b ready %b blf %b, ",
                  "model %b %b %b %b, %0d edges since pd"},
                 $realtime, where, rst_core, rst, ready, blf, want_rst_core, want_rst, want_ready,
                 want_blf, edges);
    end
  endtask

  always @(posedge clk) begin
    #(CHECK_PHASE);
    check("clock");
  end

  // RANDOM STIMULUS
  function automatic int uniform(input int low, input int high);
    int draw;
    draw = $random(seed);
    if (draw < 0)
      draw = -draw;
    return low + draw % (high - low + 1);
  endfunction

  function automatic real phase_of(input real time_ns);
    real phase;
    phase = time_ns - PERIOD / 2;
    return phase - PERIOD * $floor(phase / PERIOD);
  endfunction

  // Rising pd is kept clear of the clock check, so that every check sees settled outputs.
  function automatic real rise_phase();
    real phase;
    case (uniform(0, 3))
      0: phase = uniform(500, 50000) / 1000.0;
      1: phase = PERIOD - uniform(500, 50000) / 1000.0;
      default: phase = uniform(500, 999500) / 1000.0;
    endcase
    if (phase > CHECK_PHASE - 2 * SETTLE && phase < CHECK_PHASE + 1.0)
      phase = phase + 3 * SETTLE;
    return phase;
  endfunction

  // A falling pd is kept GUARD away from a clock edge, where the synchroniser may take either
  // edge and the model has no single answer.
  function automatic real fall_delay(input real rise_time, input real width);
    real phase;
    phase = phase_of(rise_time + width);
    if (phase < GUARD)
      width = width + GUARD;
    else if (phase > PERIOD - GUARD)
      width = width + 2 * GUARD;
    return width;
  endfunction

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_phase(input real phase);
    real delay;
    delay = phase - phase_of($realtime);
    if (delay <= 0.0)
      delay = delay + PERIOD;
    #(delay);
  endtask

  task automatic pulse(input real width);
    real rise_time;
    real phase;
    rise_time = $realtime;
    pd = 1'b1;
    if (width > SETTLE) begin
      #(SETTLE);
      check("pd");
      #(width - SETTLE);
      pd = 1'b0;
    end else begin
      #(width);
      pd = 1'b0;
      #(SETTLE - width);
      check("pd");
    end
    phase = phase_of(rise_time + width);
    if (phase < NEAR || phase > PERIOD - NEAR)
      falls_near_edge++;
  endtask

  initial begin
    real width;
    real phase;
    int idle;

    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("cycles=%d", cycles));

    // RELEASE FROM POWER-UP
    wait_edges(3);
    wait_phase(300.0);
    pd = 1'b0;

    while (cycle < cycles) begin
      // IDLE BEFORE THE NEXT PD
      case (uniform(0, 19))
        0, 1, 2, 3, 4, 5: idle = uniform(0, RELEASE_EDGES - 1);
        6, 7, 8, 9, 10, 11: idle = uniform(RELEASE_EDGES, READY_EDGES - 1);
        12, 13, 14, 15: idle = uniform(READY_EDGES, READY_EDGES + 20);
        16, 17, 18: idle = uniform(READY_EDGES + 20, 300);
        default: idle = uniform(1000, 2000);
      endcase
      wait_edges(idle);
      phase = rise_phase();
      wait_phase(phase);
      if (edges < CORE_EDGES)
        rises_in_core++;
      else if (edges < RELEASE_EDGES)
        rises_in_rst++;
      else if (edges < READY_EDGES)
        rises_in_ready++;
      if (idle >= 1000)
        long_idles++;
      if (phase < NEAR || phase > PERIOD - NEAR)
        rises_near_edge++;

      // PD WIDTH
      case (uniform(0, 5))
        0: width = uniform(5000, 20000) / 1000.0;
        1: width = uniform(5000, 999000) / 1000.0;
        2: width = PERIOD * uniform(1, 5) + uniform(-NEAR * 1000, NEAR * 1000) / 1000.0;
        3: width = PERIOD * uniform(1, 5) + uniform(0, 999000) / 1000.0;
        4: width = PERIOD * uniform(10, 200) + uniform(0, 999000) / 1000.0;
        default: width = uniform(20000, 600000) / 1000.0;
      endcase
      width = fall_delay($realtime, width);
      if (phase + width < PERIOD)
        short_pulses++;
      pulse(width);
    end

    wait_edges(READY_EDGES + 2);

    // COVERAGE
    // A stimulus class that never occurred leaves the bench blind, so it counts as a failure.
    $display("pd rises during the rst_core count: %0d", rises_in_core);
    $display("pd rises during the rst count: %0d", rises_in_rst);
    $display("pd rises during the ready count: %0d", rises_in_ready);
    $display("pd rises near a clock edge: %0d", rises_near_edge);
    $display("pd falls near a clock edge: %0d", falls_near_edge);
    $display("pd pulses between two clock edges: %0d", short_pulses);
    $display("idle stretches of 1000 cycles or more: %0d", long_idles);
    if (rises_in_core == 0 || rises_in_rst == 0 || rises_in_ready == 0 || rises_near_edge == 0 || falls_near_edge == 0
        || short_pulses == 0 || long_idles == 0) begin
      $display("coverage hole");
      failures++;
    end

    $display("cycles = %0d", cycle);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
