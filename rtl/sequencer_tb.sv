// ----------------------------------------------------------------------------
// sequencer_tb.sv  self-checking testbench of the wake-up sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD        = 312.5;
  localparam int  HOLD_CYCLES   = 4;
  localparam int  CLAMP_CYCLES  = 6;
  localparam int  CHARGE_CYCLES = 12;
  localparam int  RESET_CYCLES  = 20;
  localparam int  LIMIT_CYCLES  = 24;

  // Rising CLK edges after EN, the first edge being 1. The synchroniser takes
  // two edges, so the count reads 0 before edge 3 and a compare with value V
  // acts on edge V + 3. GCLK follows running one edge later.
  localparam int CLAMP_RUN_EDGE  = HOLD_CYCLES + 2;
  localparam int CLAMP_HOLD_EDGE = CLAMP_CYCLES + 2;
  localparam int RELEASE_EDGE    = CLAMP_CYCLES + 2;
  localparam int RESET_RUN_EDGE  = CHARGE_CYCLES + 2;
  localparam int DONE_EDGE       = RESET_CYCLES + 2;

  localparam int OUTPUTS = 9;

  logic CLK = 1'b0;
  logic EN  = 1'bx;
  logic GCLK, PD, PD_B, RST, RST_B, CLAMP, SUMRST, SUMRST_B, DVALID;

  // The synthesised netlist has the default counts built in
`ifdef NETLIST
  sequencer dut (.*);
`else
  sequencer #(
    .HOLD_CYCLES  (HOLD_CYCLES),
    .CLAMP_CYCLES (CLAMP_CYCLES),
    .CHARGE_CYCLES(CHARGE_CYCLES),
    .RESET_CYCLES (RESET_CYCLES)
  ) dut (.*);
`endif

  // --------------------------------------------------------------------------
  // Clock
  // --------------------------------------------------------------------------

  bit clock_running = 1'b1;

  always begin
    #(PERIOD / 2);
    if (clock_running) CLK = !CLK;
  end

  task automatic stop_clock(input logic level);
    while (CLK !== level) @(CLK);
    clock_running = 1'b0;
  endtask

  // --------------------------------------------------------------------------
  // Reference sequence
  // --------------------------------------------------------------------------

  int  edges;
  bit  pulse_due;
  bit  clock_stopped_since_en;
  real rise_time;

  function automatic bit phase_clock_runs(input int edge_number);
    return (edge_number >= CLAMP_RUN_EDGE && edge_number < CLAMP_HOLD_EDGE)
        || edge_number >= RESET_RUN_EDGE;
  endfunction

  always @(posedge CLK or negedge EN)
    if (EN !== 1'b1) edges <= 0;
    else             edges <= (edges < 255) ? edges + 1 : edges;

  // A pulse that has begun ends with CLK, even after EN has fallen
  always @(posedge CLK)
    pulse_due <= (EN === 1'b1) && phase_clock_runs(edges + 1);

  function automatic logic [OUTPUTS-1:0] expected();
    logic enabled, clamped, released, done;
    enabled  = (EN === 1'b1);
    done     = enabled && edges >= DONE_EDGE;
    released = enabled && edges >= RELEASE_EDGE;
    clamped  = !released;
    return {CLK && pulse_due, !enabled, enabled, !done, done,
            clamped, released && !done, !(released && !done), done};
  endfunction

  function automatic logic [OUTPUTS-1:0] observed();
    return {GCLK, PD, PD_B, RST, RST_B, CLAMP, SUMRST, SUMRST_B, DVALID};
  endfunction

  string names [OUTPUTS] = '{"GCLK", "PD", "PD_B", "RST", "RST_B", "CLAMP", "SUMRST",
                             "SUMRST_B", "DVALID"};

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  int failures;
  int checks;
  bit enable_was_low;
  bit unknown_seen [OUTPUTS];
  real dvalid_cycles_worst;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("%t: fail: %s", $realtime, message);
  endtask

  // Every output against the reference, and none unknown once EN has been low
  task automatic compare(input string where);
    logic [OUTPUTS-1:0] want, have;
    want = expected();
    have = observed();
    checks++;
    for (int i = OUTPUTS - 1; i >= 0; i--) begin
      if (have[i] !== 1'b0 && have[i] !== 1'b1) begin
        unknown_seen[i] = 1'b1;
        fail($sformatf("%s: %s is %b", where, names[OUTPUTS-1-i], have[i]));
      end else if (have[i] !== want[i]) begin
        fail($sformatf("%s: %s is %b, edge %0d wants %b", where, names[OUTPUTS-1-i],
                       have[i], edges, want[i]));
      end
    end
  endtask

  // Sampled between events, never on an edge (edges fall on quarter nanoseconds)
  initial begin
    $timeformat(-9, 3, " ns", 0);
    #0.1;
    forever begin
      if (enable_was_low) compare("sample");
      #1;
    end
  end

  always @(negedge EN) enable_was_low = 1'b1;

  // PD follows EN, and a falling EN powers down, with no clock edge
  always @(EN) begin
    #0.001;
    if (enable_was_low) compare(EN ? "EN rising" : "EN falling");
  end

  // GCLK only rises on a rising CLK and only falls with CLK
  real clock_rise_time;
  always @(posedge CLK) clock_rise_time = $realtime;
  always @(posedge GCLK)
    if (enable_was_low && (CLK !== 1'b1 || $realtime != clock_rise_time)) fail("GCLK rose off a CLK edge");
  always @(negedge GCLK)
    if (enable_was_low && CLK !== 1'b0) fail("GCLK fell while CLK was high");

  // DVALID on its edge, within the limit while the clock ran
  always @(posedge EN) begin
    rise_time = $realtime;
    clock_stopped_since_en = !clock_running;
  end
  always @(negedge clock_running) clock_stopped_since_en = 1'b1;

  always @(posedge DVALID) begin
    real cycles;
    #0.001;
    checks++;
    if (edges != DONE_EDGE) fail($sformatf("DVALID rose on edge %0d", edges));
    if (RST !== 1'b0 || RST_B !== 1'b1 || SUMRST !== 1'b0) fail("DVALID rose before the reset was released");
    if (!clock_stopped_since_en) begin
      cycles = ($realtime - rise_time) / PERIOD;
      if (cycles > dvalid_cycles_worst) dvalid_cycles_worst = cycles;
      if (cycles > LIMIT_CYCLES) fail($sformatf("DVALID rose %.2f cycles after EN", cycles));
    end
  end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  task automatic edges_after(input int count);
    repeat (count) @(posedge CLK);
  endtask

  task automatic in_low_phase(input real delay);
    @(negedge CLK);
    #(delay);
  endtask

  task automatic in_high_phase(input real delay);
    @(posedge CLK);
    #(delay);
  endtask

  task automatic reset_checkpoint(input string where);
    logic [OUTPUTS-1:0] have;
    have = observed();
    for (int i = OUTPUTS - 1; i >= 0; i--)
      if (have[i] !== 1'b0 && have[i] !== 1'b1) begin
        unknown_seen[i] = 1'b1;
        fail($sformatf("%s: %s is %b", where, names[OUTPUTS-1-i], have[i]));
      end
  endtask

  initial begin
    int unknown_outputs;

    // Reset
    #1 EN = 1'b0;
    edges_after(6);
    #10 reset_checkpoint("after reset");

    // Power-up, EN rising in the low phase
    in_low_phase(50);
    EN = 1'b1;
    #0.001 reset_checkpoint("EN risen");
    edges_after(DONE_EDGE + 8);

    // Power-down with the phase clock high
    in_high_phase(40);
    EN = 1'b0;
    edges_after(3);

    // Power-up in the high phase, EN dropped in the charge count
    in_high_phase(60);
    EN = 1'b1;
    edges_after(RELEASE_EDGE + 2);
    in_low_phase(30);
    EN = 1'b0;
    edges_after(2);
    in_low_phase(100);
    EN = 1'b1;
    edges_after(DONE_EDGE + 4);

    // EN low for less than a cycle, in either phase and across an edge
    in_low_phase(20);
    EN = 1'b0;
    #100 EN = 1'b1;
    edges_after(5);
    in_high_phase(30);
    EN = 1'b0;
    #80 EN = 1'b1;
    edges_after(3);
    in_low_phase(100);
    EN = 1'b0;
    #150 EN = 1'b1;
    edges_after(DONE_EDGE + 4);

    // EN high for less than a cycle, in either phase and across an edge
    in_low_phase(10);
    EN = 1'b0;
    edges_after(3);
    in_low_phase(20);
    EN = 1'b1;
    #100 EN = 1'b0;
    edges_after(2);
    in_high_phase(20);
    EN = 1'b1;
    #100 EN = 1'b0;
    edges_after(2);
    in_low_phase(100);
    EN = 1'b1;
    #120 EN = 1'b0;
    edges_after(3);
    in_low_phase(60);
    EN = 1'b1;
    edges_after(DONE_EDGE + 4);

    // Clock stopped low in the clamp count and high in the reset count
    in_high_phase(50);
    EN = 1'b0;
    edges_after(2);
    in_low_phase(40);
    EN = 1'b1;
    edges_after(CLAMP_RUN_EDGE);
    stop_clock(1'b0);
    #(20 * PERIOD);
    clock_running = 1'b1;
    edges_after(RESET_RUN_EDGE + 2 - CLAMP_RUN_EDGE);
    stop_clock(1'b1);
    #(20 * PERIOD);
    clock_running = 1'b1;
    edges_after(DONE_EDGE + 4);

    // EN falling and rising while the clock is stopped
    stop_clock(1'b0);
    #(5 * PERIOD) EN = 1'b0;
    #(5 * PERIOD) EN = 1'b1;
    #(5 * PERIOD);
    clock_running = 1'b1;
    edges_after(DONE_EDGE + 4);
    stop_clock(1'b1);
    #(5 * PERIOD) EN = 1'b0;
    #(5 * PERIOD);
    clock_running = 1'b1;
    edges_after(4);
    #10 reset_checkpoint("after the last power-down");

    unknown_outputs = 0;
    foreach (unknown_seen[i]) unknown_outputs += unknown_seen[i];
    $display("checks = %0d", checks);
    $display("dvalid_cycles = %.3f", dvalid_cycles_worst);
    $display("x_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
