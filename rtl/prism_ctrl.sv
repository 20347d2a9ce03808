// Control logic of prism-lanes: start-up sequencer, lock detection and registers.
module prism_ctrl (
  input  logic       ref_clk,
  input  logic       fb_clk,           // prism_lanes' fb pin, reserved for the self-test monitor
  input  logic       div4_clk,         // prism_lanes' div4 pin, stopped while div_rst is high
  input  logic       rst_n,
  input  logic       stup,
  input  logic       stdn,
  input  logic       top,
  input  logic       bottom,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       bias_en,
  output logic       bias_fast,
  output logic [5:0] band,
  output logic       loop_en,
  output logic       preset,
  output logic       div_rst,          // to prism_lanes' rst pin: the divider held in reset until the search starts
  output logic       lock,
  output logic       lol,
  output logic       cal_done,
  output logic       cal_fail
);

  logic       ref_rst_n, div4_rst_n;
  logic [3:0] edges;
  logic [7:0] bias_wait;
  logic [2:0] state;
  logic       relock, restart, rail_event, lock_run;

  // RESETS
  prism_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  prism_reset_sync div4_reset (.clk(div4_clk), .rst_n(rst_n), .rst_sync_n(div4_rst_n));

  // DIV4 COUNT
  prism_div4_count #(.WIDTH(4)) counter (
    .div4_clk(div4_clk), .div4_rst_n(div4_rst_n),
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
    .edges(edges)
  );

  // SEQUENCER
  prism_sequencer #(.EDGE_WIDTH(4)) sequencer (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .edges(edges), .bias_wait(bias_wait), .relock(relock), .restart(restart), .rail_event(rail_event),
    .stup(stup), .stdn(stdn), .top(top), .bottom(bottom),
    .state(state), .bias_en(bias_en), .bias_fast(bias_fast), .div_rst(div_rst), .band(band), .preset(preset),
    .loop_en(loop_en), .lol(lol), .cal_done(cal_done), .cal_fail(cal_fail), .lock_run(lock_run)
  );

  // LOCK DETECT
  prism_lock_detect #(.LOCK_CYCLES(32), .LOL_CYCLES(256)) lock_detect (
    .clk(ref_clk), .rst_n(ref_rst_n), .run(lock_run),
    .stup(stup), .stdn(stdn), .top(top), .bottom(bottom),
    .lock(lock), .rail_event(rail_event)
  );

  // REGISTERS
  prism_regs #(.BIAS_WAIT_RESET(8'd75)) registers (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .state(state), .band(band), .lock(lock), .lol(lol), .cal_done(cal_done), .cal_fail(cal_fail),
    .relock(relock), .restart(restart), .bias_wait(bias_wait)
  );

endmodule
