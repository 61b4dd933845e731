// Tester cycles of the control benches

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
