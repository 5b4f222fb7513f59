// ---------------------------------------------------------------------------
// reset_sync.sv  asynchronous reset with synchronised release
// ---------------------------------------------------------------------------
`default_nettype none

module reset_sync (
  input  logic clk,
  input  logic async_reset_n,
  output logic reset_n
);

  logic [1:0] stages;

  always_ff @(posedge clk or negedge async_reset_n)
    if (!async_reset_n) stages <= 2'b00;
    else                stages <= {stages[0], 1'b1};

  assign reset_n = stages[1];

endmodule

`default_nettype wire
