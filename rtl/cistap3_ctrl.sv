// CISTAP 3-bit control logic

module cistap3_ctrl (
    input  logic [2:0] phase,
    input  logic       rst_n,
    input  logic       scan_clk,
    input  logic       scan_en,
    input  logic       scan_in,
    output logic       scan_out,
    output logic [3:0] sel,
    output logic [1:0] sel180,
    output logic [2:0] trim0,
    output logic [2:0] trim1,
    output logic [2:0] trim2,
    output logic [2:0] trim3,
    output logic [2:0] trim4,
    output logic [2:0] trim5
);

  logic [17:0] chain;

  // decode the 2-bit path from phase[1:0]
  cistap_decode #(.BITS(2)) path_decode (.word(phase[1:0]), .select(sel));

  // decode the 180-degree stage from phase[2]
  // sel180[0] picks the +135 deg path (phase[2] low), sel180[1] the -45 deg
  // reference, which lies 180 deg further on.
  cistap_decode #(.BITS(1)) stage_decode (.word(phase[2]), .select(sel180));

  // hold six trim codes, trim5[2] at scan_out
  cistap_trim_chain #(.CODES(6)) trim_register (
      .rst_n(rst_n), .scan_clk(scan_clk), .scan_en(scan_en), .scan_in(scan_in), .chain(chain)
  );

  assign {trim5, trim4, trim3, trim2, trim1, trim0} = chain;
  assign scan_out = chain[17];

endmodule
