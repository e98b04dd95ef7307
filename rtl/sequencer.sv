// ----------------------------------------------------------------------------
// sequencer.sv  wake-up sequencer with clock gates and reset count
// ----------------------------------------------------------------------------

module sequencer #(
  parameter int HOLD_CYCLES   = 4,
  parameter int CLAMP_CYCLES  = 6,
  parameter int CHARGE_CYCLES = 12,
  parameter int RESET_CYCLES  = 20
) (
  input  logic CLK,
  input  logic EN,
  output logic GCLK,
  output logic PD,
  output logic PD_B,
  output logic RST,
  output logic RST_B,
  output logic CLAMP,
  output logic SUMRST,
  output logic SUMRST_B,
  output logic DVALID
);

  localparam int COUNT_BITS = $clog2(RESET_CYCLES);

  logic       enabled_clock;
  logic       count_clock;
  logic [1:0] synchronised;
  logic [COUNT_BITS-1:0] count;
  logic       running;
  logic       released;
  logic       done;

  // Clock gates
  // While EN is low only the first gate's latch sees CLK. The phase gate
  // holds the clock generator in phase 2 while running is low, and the count
  // gate stops the counter's flops once the reset count is over.
  sky130_fd_sc_hd__dlclkp_1 enable_gate (.CLK(CLK), .GATE(EN), .GCLK(enabled_clock));
  sky130_fd_sc_hd__dlclkp_1 phase_gate (.CLK(enabled_clock), .GATE(running), .GCLK(GCLK));
  sky130_fd_sc_hd__dlclkp_1 count_gate (.CLK(enabled_clock), .GATE(!done), .GCLK(count_clock));

  // Enable synchroniser
  always_ff @(posedge count_clock or negedge EN)
    if (!EN) synchronised <= '0;
    else     synchronised <= {synchronised[0], 1'b1};

  // Hold, clamp, charge and reset count
  // The phase clock is held while the bias and VCMI come up, runs with the
  // summing nodes at VSSA until the CMFB has brought the OTA outputs to VCMO,
  // and is held again while VCMI charges the summing nodes. The phase gate
  // passes the edge after the one that changes running, so running moves one
  // count early. The clock is held again before the release, so the last
  // reference step lands on the clamp.
  always_ff @(posedge count_clock or negedge EN)
    if (!EN) begin
      count    <= '0;
      running  <= 1'b0;
      released <= 1'b0;
      done     <= 1'b0;
    end else if (synchronised[1]) begin
      count <= count + 1'b1;
      if (count == COUNT_BITS'(HOLD_CYCLES - 2))   running  <= 1'b1;
      if (count == COUNT_BITS'(CLAMP_CYCLES - 2))  running  <= 1'b0;
      if (count == COUNT_BITS'(CLAMP_CYCLES - 1))  released <= 1'b1;
      if (count == COUNT_BITS'(CHARGE_CYCLES - 2)) running  <= 1'b1;
      if (count == COUNT_BITS'(RESET_CYCLES - 1))  done     <= 1'b1;
    end

  // Outputs
  assign PD       = !EN;
  assign PD_B     = EN;
  assign RST      = !done;
  assign RST_B    = done;
  assign CLAMP    = !released;
  assign SUMRST   = released && !done;
  assign SUMRST_B = !(released && !done);
  assign DVALID   = done;

endmodule
