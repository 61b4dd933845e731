// Reference register and tester cycles of the control benches

localparam int BITS = 3 * CODES;

// trim codes in bank order, trim0 first
typedef logic [0:CODES-1][2:0] codes_t;

// reference register in scan-word order
// Position 0 holds the first bit of a word (bit 2 of the last bank) and
// drives scan_out, position BITS - 1 the last (trim0[0]).
logic model [BITS];

// scan word of the codes, first bit in bit BITS - 1
function automatic logic [BITS-1:0] word_of(input codes_t codes);
  logic [BITS-1:0] word;
  for (int position = 0; position < BITS; position++)
    word[BITS - 1 - position] = (codes[CODES - 1 - position / 3] >> (2 - position % 3)) & 1;
  return word;
endfunction

function automatic int model_code(input int bank);
  int code = 0;
  for (int bit_index = 0; bit_index < 3; bit_index++)
    code |= int'(model[(CODES - 1 - bank) * 3 + 2 - bit_index]) << bit_index;
  return code;
endfunction

task automatic model_reset();
  logic [BITS-1:0] word;
  word = word_of({CODES{3'(RESET_CODE)}});
  for (int position = 0; position < BITS; position++) model[position] = word[BITS - 1 - position];
endtask

task automatic model_shift(input logic data);
  for (int position = 0; position < BITS - 1; position++) model[position] = model[position + 1];
  model[BITS - 1] = data;
endtask

task automatic expect_bits(input string what, input logic [BITS-1:0] got, input logic [BITS-1:0] want);
  checks++;
  if (got !== want) begin
    failures++;
    if (failures <= SHOWN) $display("FAIL at %0.1f ns: %s is %b, expected %b", $realtime, what, got, want);
  end
endtask

// compare every output with the reference
task automatic check_outputs(input string when);
  check_selects(when);
  for (int bank = 0; bank < CODES; bank++)
    expect_bits($sformatf("trim%0d %s", bank, when), trim_of(bank), model_code(bank));
  expect_bits($sformatf("scan_out %s", when), scan_out, model[0]);
endtask

// compare the codes with known values
task automatic check_codes(input string when, input codes_t codes);
  for (int bank = 0; bank < CODES; bank++)
    expect_bits($sformatf("trim%0d %s", bank, when), trim_of(bank), codes[bank]);
endtask

task automatic check_reset_codes(input string when);
  check_codes(when, {CODES{3'(RESET_CODE)}});
endtask

// free-running scan clock
initial scan_clk = 1'b0;
always #(PERIOD / 2) scan_clk = ~scan_clk;

// One tester cycle, entered and left at IDLE after a rising edge. scan_in is
// valid only from SETUP before the edge to HOLD after it and unknown
// otherwise, so a sample at any other moment shows as a failure.
task automatic cycle(input logic enable, input logic data, input logic [PHASE_BITS-1:0] next_phase, input string when);
  #(PERIOD - SETUP - IDLE);
  scan_en = enable;
  scan_in = data;
  @(posedge scan_clk);
  if (enable && rst_n) model_shift(data);
  #(HOLD);
  scan_in = 1'bx;
  phase = next_phase;
  #(SEL_BUDGET);
  check_outputs($sformatf("%s, %0.0f ns after the phase word", when, SEL_BUDGET));
  #(STROBE - HOLD - SEL_BUDGET);
  check_outputs(when);
  #(IDLE - STROBE);
endtask

// release rst_n SETUP before an edge, with scan_en low
task automatic release_reset();
  #(PERIOD - SETUP - IDLE);
  scan_en = 1'b0;
  rst_n = 1'b1;
  #(SETUP + IDLE);
endtask

task automatic load(input logic [BITS-1:0] word, input string name);
  for (int index = 0; index < BITS; index++)
    cycle(1'b1, word[BITS - 1 - index], phase, $sformatf("after bit %0d of %s", index + 1, name));
endtask

// shift a word in while the last one comes out at scan_out
task automatic load_and_read(input logic [BITS-1:0] word, input logic [BITS-1:0] previous, input string name);
  for (int index = 0; index < BITS; index++) begin
    expect_bits($sformatf("bit %0d of the word read back before %s", index + 1, name), scan_out, previous[BITS - 1 - index]);
    cycle(1'b1, word[BITS - 1 - index], PHASE_BITS'($random(seed)), $sformatf("reading back before %s", name));
  end
endtask
