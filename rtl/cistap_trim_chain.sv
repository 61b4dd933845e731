// Trim scan register

module cistap_trim_chain #(
    parameter int CODES = 4
) (
    input  logic               rst_n,
    input  logic               scan_clk,
    input  logic               scan_en,
    input  logic               scan_in,
    output logic [3*CODES-1:0] chain
);

  localparam logic [2:0] RESET_CODE = 3'b100;

  // shift toward the last code's bit 2
  // A scan word is written with that bit first and trim0[0] last, so after
  // 3*CODES clocks the first bit shifted in sits at the top of the chain.
  always_ff @(posedge scan_clk or negedge rst_n) begin
    if (!rst_n)
      chain <= {CODES{RESET_CODE}};
    else if (scan_en)
      chain <= {chain[3*CODES-2:0], scan_in};
  end

endmodule
