// Div4 edge count, carried into the reference domain in Gray code.
module prism_div4_count #(
  parameter int WIDTH = 4
) (
  input  logic             div4_clk,
  input  logic             div4_rst_n,
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  output logic [WIDTH-1:0] edges        // div4 rising edges in the reference cycle two edges back
);

  // DIV4 DOMAIN
  logic [WIDTH-1:0] count, count_next, count_gray;

  assign count_next = count + 1'b1;

  // The Gray copy is taken straight from a flop, so the reference side sees one bit move at a time.
  always_ff @(posedge div4_clk or negedge div4_rst_n)
    if (!div4_rst_n) begin
      count      <= '0;
      count_gray <= '0;
    end else begin
      count      <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
    end

  // REFERENCE DOMAIN
  logic [WIDTH-1:0] gray_meta, gray_sync, binary, binary_last;

  for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
    assign binary[i] = ^(gray_sync >> i);
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta   <= '0;
      gray_sync   <= '0;
      binary_last <= '0;
    end else begin
      gray_meta   <= count_gray;
      gray_sync   <= gray_meta;
      binary_last <= binary;
    end

  assign edges = binary - binary_last;

endmodule
