// One-hot path decoder

module cistap_decode #(
    parameter int BITS = 2
) (
    input  logic [BITS-1:0]    word,
    output logic [2**BITS-1:0] select
);

  always_comb begin
    select = '0;
    select[word] = 1'b1;
  end

endmodule
