// Self-checking bench of cistap3_ctrl

`timescale 1ns / 1ps

module ctrl3_tb;

  // tester timing at 50 MHz, in ns from the rising edge of scan_clk
  localparam real PERIOD = 20.0;
  localparam real HOLD = 4.0;
  localparam real STROBE = 9.0;
  localparam real SETUP = 6.0;
  localparam real IDLE = 12.0;
  localparam real SEL_BUDGET = 2.0;
  localparam real SKEW = 0.3;

  localparam int STATES = 8;
  localparam int PHASE_BITS = 3;
  localparam int CODES = 6;
  localparam int RESET_CODE = 4;
  localparam int RANDOM_WORDS = 100;
  localparam int SHOWN = 20;

  logic [PHASE_BITS-1:0] phase;
  logic rst_n;
  logic scan_clk;
  logic scan_en;
  logic scan_in;
  wire scan_out;
  wire [3:0] sel;
  wire [1:0] sel180;
  wire [2:0] trim0, trim1, trim2, trim3, trim4, trim5;

  cistap3_ctrl dut (
      .phase(phase), .rst_n(rst_n), .scan_clk(scan_clk), .scan_en(scan_en), .scan_in(scan_in),
      .scan_out(scan_out), .sel(sel), .sel180(sel180), .trim0(trim0), .trim1(trim1), .trim2(trim2),
      .trim3(trim3), .trim4(trim4), .trim5(trim5)
  );

  int failures = 0;
  int checks = 0;
  int seed = 5678;

  // relative phase of each 2-bit path (sel), from its state table
  function automatic int path_degrees(input int path);
    case (path)
      0: return 0;
      1: return 45;
      2: return 90;
      default: return 135;
    endcase
  endfunction

  // relative phase of each stage path (sel180): apn180_p135, then apn180_ref
  function automatic int stage_degrees(input int path);
    return path == 0 ? 0 : 180;
  endfunction

  // selects that set phase word s to 45*s degrees
  // The pair is searched over both tables rather than decoded from the bits,
  // so a swapped or shared select shows as a failure.
  function automatic logic [5:0] selects_of(input logic [2:0] word);
    logic [5:0] found;
    int pairs;
    found = 'x;
    pairs = 0;
    for (int path = 0; path < 4; path++)
      for (int stage = 0; stage < 2; stage++)
        if ((path_degrees(path) + stage_degrees(stage)) % 360 == 45 * word) begin
          found = {2'b01 << stage, 4'b0001 << path};
          pairs++;
        end
    return pairs == 1 ? found : 'x;
  endfunction

  // trim outputs by bank
  function automatic logic [2:0] trim_of(input int bank);
    case (bank)
      0: return trim0;
      1: return trim1;
      2: return trim2;
      3: return trim3;
      4: return trim4;
      default: return trim5;
    endcase
  endfunction

  // selects of the phase word
  task automatic check_selects(input string when);
    expect_bits($sformatf("sel180 and sel for phase %b %s", phase, when), {sel180, sel}, selects_of(phase));
  endtask

  // hold both selects one-hot at every move
  always @(sel or sel180) begin
    #0.001;
    checks++;
    if (!$onehot(sel) || !$onehot(sel180)) begin
      failures++;
      if (failures <= SHOWN) $display("FAIL at %0.3f ns: sel %b and sel180 %b are not both one-hot", $realtime, sel, sel180);
    end
  end

  `include "scan_tester.svh"

  // Move the phase word from one value to another one bit at a time, bit
  // first, then second, then the third, SKEW apart, and check the selects at
  // every word passed on the way and SEL_BUDGET after the last bit.
  task automatic skewed_edge(input logic [2:0] from, input logic [2:0] to, input int first, input int second);
    int order [3];
    string name;
    order[0] = first;
    order[1] = second;
    order[2] = 3 - first - second;
    name = $sformatf("%b to %b, bits in order %0d %0d %0d", from, to, order[0], order[1], order[2]);
    phase = from;
    #(SEL_BUDGET);
    check_selects($sformatf("before %s", name));
    for (int step = 0; step < 3; step++) begin
      phase[order[step]] = to[order[step]];
      #(SKEW);
      check_selects($sformatf("on %s, bit %0d moved", name, order[step]));
    end
    #(SEL_BUDGET - SKEW);
    check_selects($sformatf("after %s", name));
  endtask

  // edges that flip all three bits, in every skew order and at once
  task automatic full_edge(input logic [2:0] from, input logic [2:0] to);
    for (int first = 0; first < 3; first++)
      for (int second = 0; second < 3; second++)
        if (second != first) skewed_edge(from, to, first, second);
    phase = from;
    #(SEL_BUDGET);
    check_selects($sformatf("before %b to %b at once", from, to));
    phase = to;
    #(SEL_BUDGET);
    check_selects($sformatf("after %b to %b at once", from, to));
  endtask

  logic [BITS-1:0] solver_word;
  logic [BITS-1:0] word;
  logic [BITS-1:0] previous;
  codes_t codes;

  initial begin
    phase = 3'd0;
    scan_en = 1'b0;
    scan_in = 1'bx;
    rst_n = 1'b0;
    model_reset();

    // leave reset between edges
    $display("reset and release");
    @(posedge scan_clk);
    #(IDLE);
    check_reset_codes("in reset");
    repeat (3) cycle(1'b1, 1'b0, phase, "in reset with scan_en high");
    release_reset();
    check_outputs("after reset");
    check_reset_codes("after reset");

    // decode every phase word from every other
    $display("decoder: every phase word from every other");
    for (int from = 0; from < STATES; from++)
      for (int to = 0; to < STATES; to++) begin
        phase = 3'(from);
        #(SEL_BUDGET);
        phase = 3'(to);
        #(SEL_BUDGET);
        check_selects($sformatf("after %0d", from));
      end

    // cross the edges that flip both stages
    $display("decoder: 011 to 100 and 111 to 000, both ways, bits skewed in every order");
    full_edge(3'b011, 3'b100);
    full_edge(3'b100, 3'b011);
    full_edge(3'b111, 3'b000);
    full_edge(3'b000, 3'b111);
    @(posedge scan_clk);
    #(IDLE);

    // load the trim solver's word for codes 1, 6, 3, 5, 2, 7
    if (!$value$plusargs("solver_word=%b", solver_word)) begin
      failures++;
      $display("FAIL: no +solver_word given");
      solver_word = word_of('{1, 6, 3, 5, 2, 7});
    end
    $display("solver word %b for codes 1, 6, 3, 5, 2, 7", solver_word);
    expect_bits("bench word for codes 1, 6, 3, 5, 2, 7 against the solver word", word_of('{1, 6, 3, 5, 2, 7}), solver_word);
    load(solver_word, "the solver word");
    check_codes("after the solver word", '{1, 6, 3, 5, 2, 7});

    // hold the register with scan_en low
    $display("scan_en low for 24 clocks");
    repeat (24) cycle(1'b0, 1'($random(seed)), 3'($random(seed)), "with scan_en low");
    check_codes("after 24 clocks with scan_en low", '{1, 6, 3, 5, 2, 7});

    // read the word back while loading seeded random codes
    $display("%0d random words, each read back while the next loads", RANDOM_WORDS);
    previous = solver_word;
    for (int count = 0; count < RANDOM_WORDS; count++) begin
      for (int bank = 0; bank < CODES; bank++) codes[bank] = $random(seed) & 7;
      word = word_of(codes);
      load_and_read(word, previous, $sformatf("random word %0d", count));
      check_codes($sformatf("after random word %0d (%b)", count, word), codes);
      previous = word;
    end

    // load a word with scan_en dropped for three clocks after bit 5
    $display("load with a gap in scan_en");
    word = word_of('{2, 7, 0, 3, 6, 1});
    for (int index = 0; index < BITS; index++) begin
      cycle(1'b1, word[BITS - 1 - index], phase, "loading with a gap");
      if (index == 4) repeat (3) cycle(1'b0, 1'($random(seed)), phase, "in the scan_en gap");
    end
    check_codes("after a load with a gap", '{2, 7, 0, 3, 6, 1});

    // reset in mid-shift after 5, 12 and 17 bits
    for (int round = 0; round < 3; round++) begin
      int bits_before;
      bits_before = round == 0 ? 5 : round == 1 ? 12 : 17;
      $display("reset after %0d bits of a load", bits_before);
      word = word_of('{6, 1, 5, 2, 0, 3});
      for (int index = 0; index < bits_before; index++) cycle(1'b1, word[BITS - 1 - index], phase, "before a reset");
      rst_n = 1'b0;
      model_reset();
      #(1.0);
      check_outputs("1 ns into a mid-shift reset");
      check_reset_codes("in a mid-shift reset");
      @(posedge scan_clk);
      #(IDLE);
      repeat (3) cycle(1'b1, 1'($random(seed)), phase, "in a mid-shift reset");
      release_reset();
      check_reset_codes("after a mid-shift reset");
      word = word_of('{5, 3, 6, 1, 7, 2});
      load(word, "a word after the reset");
      check_codes("after a full load that follows a reset", '{5, 3, 6, 1, 7, 2});
    end

    // read the last word back
    $display("read back at scan_out");
    load_and_read(word_of('{0, 0, 0, 0, 0, 0}), word, "a zero word");
    check_codes("after the zero word", '{0, 0, 0, 0, 0, 0});

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
