// Conversion control and DEM pointer of the Tobel-Therm modulator.
// A conversion is one uncounted cycle with int_rst asserted, which clears both integrators,
// followed by 800 counted cycles, and the pointer rotates after every counted dVBE cycle (bs = 0).
// The logic decides at the falling clock edge, and ptr and int_rst are registered again on the
// latch pulse that the phase generator gives just after each rising edge.
module tobel_therm_ctrl #(
    parameter int unsigned CYCLES = 800
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bs,
    input  logic       latch,
    output logic [6:0] ptr,
    output logic       int_rst,
    output logic       bs_out,
    output logic       frame
);

  localparam int unsigned WIDTH = $clog2(CYCLES + 1);

  // reset synchroniser
  logic [1:0] sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign rst_sync_n = sync[1];

  // Index of the cycle that begins at the next rising edge: 0 is the reset cycle,
  // 1 to CYCLES are counted. Until the falling edge it is also the running cycle's index.
  logic [WIDTH-1:0] next_index;

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) next_index <= '0;
    else if (next_index == WIDTH'(CYCLES)) next_index <= '0;
    else next_index <= next_index + 1'b1;

  // bitstream and frame
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      bs_out <= 1'b0;
      frame  <= 1'b0;
    end else begin
      bs_out <= bs;
      frame  <= (next_index == WIDTH'(1));
    end

  // next pointer
  logic [6:0] next_ptr;

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) next_ptr <= 7'b0000001;
    else if (next_index != '0 && !bs) next_ptr <= {next_ptr[5:0], next_ptr[6]};

  // Pointer and integrator reset, taken on the latch pulse in the rising gap so that they
  // change while every phase switch is open. Both are stable there since the falling edge.
  always_ff @(posedge latch or negedge rst_sync_n)
    if (!rst_sync_n) begin
      ptr     <= 7'b0000001;
      int_rst <= 1'b1;
    end else begin
      ptr     <= next_ptr;
      int_rst <= (next_index == '0);
    end

endmodule
