// ----------------------------------------------------------------------------
// sequencer.sv  wake-up sequencer with clock gate and reset count
// ----------------------------------------------------------------------------

module sequencer #(
  parameter int RESET_CYCLES = 20
) (
  input  logic CLK,
  input  logic EN,
  output logic GCLK,
  output logic PD,
  output logic PD_B,
  output logic RST,
  output logic RST_B,
  output logic DVALID
);

  localparam int COUNT_BITS = $clog2(RESET_CYCLES);

  logic       count_clock;
  logic [1:0] synchronised;
  logic [COUNT_BITS-1:0] count;
  logic       done;

  // Clock gates
  // While EN is low only the first gate's latch sees CLK. The second gate
  // stops the counter's flops once the reset count is over.
  sky130_fd_sc_hd__dlclkp_1 enable_gate (.CLK(CLK), .GATE(EN), .GCLK(GCLK));
  sky130_fd_sc_hd__dlclkp_1 count_gate (.CLK(GCLK), .GATE(!done), .GCLK(count_clock));

  // Enable synchroniser
  always_ff @(posedge count_clock or negedge EN)
    if (!EN) synchronised <= '0;
    else     synchronised <= {synchronised[0], 1'b1};

  // Reset count
  always_ff @(posedge count_clock or negedge EN)
    if (!EN) begin
      count <= '0;
      done  <= 1'b0;
    end else if (synchronised[1]) begin
      count <= count + 1'b1;
      if (count == COUNT_BITS'(RESET_CYCLES - 1)) done <= 1'b1;
    end

  // Outputs
  assign PD     = !EN;
  assign PD_B   = EN;
  assign RST    = !done;
  assign RST_B  = done;
  assign DVALID = done;

endmodule
