// Reset test of cistap_ctrl and cistap3_ctrl

`timescale 1ns / 1ps

module reset_tb;

  // tester timing at 50 MHz, in ns from the rising edge of scan_clk
  localparam real PERIOD = 20.0;
  localparam real HOLD = 4.0;
  localparam real SETUP = 6.0;

  localparam int CYCLES = 2000;
  localparam int SHOWN = 20;

  // THREE_BITS selects cistap3_ctrl; the 2-bit top drives the stage's
  // outputs low so that one check serves both
`ifdef THREE_BITS
  localparam int PHASE_BITS = 3;
`else
  localparam int PHASE_BITS = 2;
`endif

  logic [PHASE_BITS-1:0] phase;
  logic rst_n;
  logic scan_clk;
  logic scan_en;
  logic scan_in;
  wire scan_out;
  wire [3:0] sel;
  wire [1:0] sel180;
  wire [2:0] trim0, trim1, trim2, trim3, trim4, trim5;

`ifdef THREE_BITS
  cistap3_ctrl dut (
      .phase(phase), .rst_n(rst_n), .scan_clk(scan_clk), .scan_en(scan_en), .scan_in(scan_in),
      .scan_out(scan_out), .sel(sel), .sel180(sel180), .trim0(trim0), .trim1(trim1), .trim2(trim2),
      .trim3(trim3), .trim4(trim4), .trim5(trim5)
  );
`else
  cistap_ctrl dut (
      .phase(phase), .rst_n(rst_n), .scan_clk(scan_clk), .scan_en(scan_en), .scan_in(scan_in),
      .scan_out(scan_out), .sel(sel), .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3)
  );
  assign sel180 = 2'b00;
  assign trim4 = 3'b000;
  assign trim5 = 3'b000;
`endif

  int checks = 0;
  int unknowns = 0;
  int resets = 0;
  int seed = 4321;
  int phase_seed = 97;
  int reset_seed = 55;
  logic armed = 1'b0;
  logic release_seen = 1'b0;
  logic done = 1'b0;

  // arm at the first reset edge
  initial begin
    @(negedge rst_n);
    armed = 1'b1;
  end

  // check every output 1 ps after any port moves
  // Stimulus moves on a grid of 0.5 ns, so an event inside that 1 ps
  // can only come from the same step, whose settled values are checked.
  always @(phase or rst_n or scan_clk or scan_en or scan_in or sel or sel180 or trim0 or trim1 or trim2 or trim3
           or trim4 or trim5 or scan_out) begin
    #0.001;
    if (armed) begin
      checks++;
      // Icarus 13 takes $isunknown of a concatenation as true in a condition,
      // so the reduction XOR, x for any unknown bit, is compared instead.
      if ((^{sel, sel180, trim0, trim1, trim2, trim3, trim4, trim5, scan_out}) === 1'bx) begin
        unknowns++;
        if (unknowns <= SHOWN)
          $display("UNKNOWN at %0.3f ns: rst_n %b phase %b sel %b sel180 %b trim5..0 %b %b %b %b %b %b scan_out %b",
                   $realtime, rst_n, phase, sel, sel180, trim5, trim4, trim3, trim2, trim1, trim0, scan_out);
      end
    end
  end

  // power up with every input unknown
  initial begin
    phase = 'x;
    rst_n = 1'bx;
    scan_clk = 1'bx;
    scan_en = 1'bx;
    scan_in = 1'bx;
    #(1.0);
    phase = '0;
    scan_en = 1'b0;
    #(1.0);
    scan_clk = 1'b0;
    #(1.0);
    rst_n = 1'b0;
  end

  // run the scan clock from 2 ns
  initial begin
    #(2.0 + PERIOD / 2);
    forever #(PERIOD / 2) scan_clk = ~scan_clk;
  end

  // move the phase word at random moments, edges included
  initial begin
    @(negedge rst_n);
    while (!done) begin
      #(0.5 * (1 + ($unsigned($random(phase_seed)) % 60)));
      phase = PHASE_BITS'($random(phase_seed));
    end
  end

  // drive the scan pins with setup and hold, unknown in between
  // scan_in is also left unknown through some clocks with scan_en low.
  initial begin
    @(negedge rst_n);
    $display("reset from x at %0.1f ns, then 5 clocks in reset with the scan pins moving", $realtime);
    repeat (5) begin
      @(posedge scan_clk);
      #(HOLD);
      scan_in = 1'bx;
      #(PERIOD - SETUP - HOLD);
      scan_en = 1'($random(seed));
      scan_in = ($random(seed) & 3) == 0 ? 1'bx : 1'($random(seed));
    end
    scan_en = 1'b0;
    rst_n = 1'b1;

    $display("%0d clocks of seeded random scan traffic with resets", CYCLES);
    release_seen = 1'b1;
    repeat (CYCLES) begin
      @(posedge scan_clk);
      #(HOLD);
      scan_in = 1'bx;
      #(PERIOD - SETUP - HOLD);
      scan_en = 1'($random(seed));
      scan_in = (!scan_en && ($random(seed) & 1)) ? 1'bx : 1'($random(seed));
    end
    done = 1'b1;
    #(PERIOD);

    $display("resets = %0d", resets);
    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  // pull rst_n low at a random moment, the clock edge included, for up to
  // three clock edges, and release it at the setup point
  initial begin
    wait (release_seen);
    while (!done) begin
      repeat (5 + $unsigned($random(reset_seed)) % 40) @(posedge scan_clk);
      #(0.5 * ($unsigned($random(reset_seed)) % 28));
      rst_n = 1'b0;
      resets++;
      repeat ($unsigned($random(reset_seed)) % 3) @(posedge scan_clk);
      @(negedge scan_clk);
      #(PERIOD / 2 - SETUP);
      rst_n = 1'b1;
    end
  end

endmodule
