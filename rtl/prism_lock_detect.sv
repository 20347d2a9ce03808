// Lock after a run of step-free cycles, and the rail-held event for loss of lock.
module prism_lock_detect #(
  parameter int LOCK_CYCLES = 32,
  parameter int LOL_CYCLES  = 256
) (
  input  logic clk,
  input  logic rst_n,
  input  logic run,                     // loop closed and not restarting
  input  logic stup,
  input  logic stdn,
  input  logic top,
  input  logic bottom,
  output logic lock,
  output logic rail_event               // rail held with steps toward it for LOL_CYCLES
);

  localparam int LOCK_WIDTH = $clog2(LOCK_CYCLES);
  localparam int RAIL_WIDTH = $clog2(LOL_CYCLES);

  logic [LOCK_WIDTH-1:0] lock_count;
  logic [RAIL_WIDTH-1:0] rail_count;
  logic step, push;

  assign step       = stup | stdn;
  assign push       = (top & stup) | (bottom & stdn);
  assign rail_event = run & push & (rail_count == RAIL_WIDTH'(LOL_CYCLES - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock       <= 1'b0;
      lock_count <= '0;
      rail_count <= '0;
    end else if (!run || rail_event) begin
      lock       <= 1'b0;
      lock_count <= '0;
      rail_count <= '0;
    end else begin
      // step-free run
      if (step)
        lock_count <= '0;
      else if (lock_count != LOCK_WIDTH'(LOCK_CYCLES - 1))
        lock_count <= lock_count + 1'b1;
      else
        lock <= 1'b1;

      // rail held
      rail_count <= push ? rail_count + 1'b1 : '0;
    end

endmodule
