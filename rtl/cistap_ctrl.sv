// CISTAP control logic

module cistap_ctrl (
    input  logic [1:0] phase,
    input  logic       rst_n,
    input  logic       scan_clk,
    input  logic       scan_en,
    input  logic       scan_in,
    output logic       scan_out,
    output logic [3:0] sel,
    output logic [2:0] trim0,
    output logic [2:0] trim1,
    output logic [2:0] trim2,
    output logic [2:0] trim3
);

  localparam logic [2:0] RESET_CODE = 3'b100;

  logic [11:0] chain;

  // decode phase word to one-hot path select
  always_comb begin
    sel = '0;
    sel[phase] = 1'b1;
  end

  // shift trim register toward trim3[2]
  // A scan word is written trim3[2] first and trim0[0] last, so the first bit
  // shifted in ends in trim3[2] after twelve clocks.
  always_ff @(posedge scan_clk or negedge rst_n) begin
    if (!rst_n)
      chain <= {4{RESET_CODE}};
    else if (scan_en)
      chain <= {chain[10:0], scan_in};
  end

  assign {trim3, trim2, trim1, trim0} = chain;
  assign scan_out = chain[11];

endmodule
