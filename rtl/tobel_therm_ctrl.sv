// Conversion control and DEM pointer of the Tobel-Therm modulator.
// A conversion is one uncounted cycle with int_rst asserted, which clears both integrators,
// followed by 800 counted cycles. Everything but the reset synchroniser runs on the falling
// edge, half a cycle ahead of the analog latches that take ptr and int_rst at the rising edge.
// The pointer rotates after every counted dVBE cycle (bs = 0), so each of the seven sources
// is the unit equally often.
module tobel_therm_ctrl #(
    parameter int unsigned CYCLES = 800
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bs,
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

  // The analog latch takes int_rst at the next rising edge, so the cycle after it is cleared.
  assign int_rst = (next_index == '0);

  // bitstream and frame
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      bs_out <= 1'b0;
      frame  <= 1'b0;
    end else begin
      bs_out <= bs;
      frame  <= (next_index == WIDTH'(1));
    end

  // DEM pointer
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) ptr <= 7'b0000001;
    else if (next_index != '0 && !bs) ptr <= {ptr[5:0], ptr[6]};

endmodule
