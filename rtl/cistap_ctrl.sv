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

  logic [11:0] chain;

  // decode phase word to one-hot path select
  cistap_decode #(.BITS(2)) path_decode (.word(phase), .select(sel));

  // hold four trim codes, trim3[2] at scan_out
  cistap_trim_chain #(.CODES(4)) trim_register (
      .rst_n(rst_n), .scan_clk(scan_clk), .scan_en(scan_en), .scan_in(scan_in), .chain(chain)
  );

  assign {trim3, trim2, trim1, trim0} = chain;
  assign scan_out = chain[11];

endmodule
