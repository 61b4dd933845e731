// Self-checking bench of cistap_ctrl

`timescale 1ns / 1ps

module ctrl_tb;

  // tester timing at 50 MHz, in ns from the rising edge of scan_clk
  localparam real PERIOD = 20.0;
  localparam real HOLD = 4.0;
  localparam real STROBE = 9.0;
  localparam real SETUP = 6.0;
  localparam real IDLE = 12.0;
  localparam real SEL_BUDGET = 2.0;

  localparam int STATES = 4;
  localparam int PHASE_BITS = 2;
  localparam int CODES = 4;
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
  wire [2:0] trim0, trim1, trim2, trim3;

  cistap_ctrl dut (
      .phase(phase), .rst_n(rst_n), .scan_clk(scan_clk), .scan_en(scan_en), .scan_in(scan_in),
      .scan_out(scan_out), .sel(sel), .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3)
  );

  int failures = 0;
  int checks = 0;
  int seed = 1234;

  // trim outputs by bank
  function automatic logic [2:0] trim_of(input int bank);
    case (bank)
      0: return trim0;
      1: return trim1;
      2: return trim2;
      default: return trim3;
    endcase
  endfunction

  // one-hot select of the phase word
  task automatic check_selects(input string when);
    expect_bits($sformatf("sel for phase %0d %s", phase, when), sel, 4'b0001 << phase);
  endtask

  `include "scan_tester.svh"

  logic [BITS-1:0] solver_word;
  logic [BITS-1:0] word;
  logic [BITS-1:0] previous;
  codes_t codes;

  initial begin
    phase = 2'd0;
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
        phase = 2'(from);
        #(SEL_BUDGET);
        phase = 2'(to);
        #(SEL_BUDGET);
        expect_bits($sformatf("sel for phase %0d after %0d", to, from), sel, 4'b0001 << to);
      end
    @(posedge scan_clk);
    #(IDLE);

    // load the trim solver's word for codes 1, 6, 3, 5
    if (!$value$plusargs("solver_word=%b", solver_word)) begin
      failures++;
      $display("FAIL: no +solver_word given");
      solver_word = word_of('{1, 6, 3, 5});
    end
    $display("solver word %b for codes 1, 6, 3, 5", solver_word);
    expect_bits("bench word for codes 1, 6, 3, 5 against the solver word", word_of('{1, 6, 3, 5}), solver_word);
    load(solver_word, "the solver word");
    check_codes("after the solver word", '{1, 6, 3, 5});

    // hold the register with scan_en low
    $display("scan_en low for 16 clocks");
    repeat (16) cycle(1'b0, 1'($random(seed)), 2'($random(seed)), "with scan_en low");
    check_codes("after 16 clocks with scan_en low", '{1, 6, 3, 5});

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
    word = word_of('{2, 7, 0, 3});
    for (int index = 0; index < BITS; index++) begin
      cycle(1'b1, word[BITS - 1 - index], phase, "loading with a gap");
      if (index == 4) repeat (3) cycle(1'b0, 1'($random(seed)), phase, "in the scan_en gap");
    end
    check_codes("after a load with a gap", '{2, 7, 0, 3});

    // reset in mid-shift after 5 and after 11 bits
    for (int round = 0; round < 2; round++) begin
      int bits_before;
      bits_before = round == 0 ? 5 : 11;
      $display("reset after %0d bits of a load", bits_before);
      word = word_of('{6, 1, 5, 2});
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
      word = word_of('{5, 3, 6, 1});
      load(word, "a word after the reset");
      check_codes("after a full load that follows a reset", '{5, 3, 6, 1});
    end

    // read the last word back
    $display("read back at scan_out");
    load_and_read(word_of('{0, 0, 0, 0}), word, "a zero word");
    check_codes("after the zero word", '{0, 0, 0, 0});

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
