Design notes
============

Each entry is a failure met while designing, with its cause and the fix.

Trim register set bits
  The code-4 reset needs bit 2 of every code set, and the only flop with an
  asynchronous set in sg13g2_stdcell (sg13g2_sdfbbp_1) is marked dont_use, so
  mapping stopped short of a set flop. Yosys's flop mapping now stores those
  bits inverted in reset flops, with an inverter at each output.

scan_out and trim3[2] on one net
  The last bit of the chain drives both ports, and the SPICE netlist could not
  give one net two port names. The synthesis script inserts a sg13g2_buf_1 so
  the two ports stay apart.

Complex frequency in the bank bench
  In the plot of a ``.sp`` run the frequency vector is complex, so the
  capacitance vectors came out complex and ngspice refused to store them in a
  real vector. The bench takes ``real(frequency)``.

Bank bench wrapped its own cell
  The first bank bench wrapped the xschem netlist in a subcircuit of its own.
  Sign-off drops a deck's copies of the listed cells, so every figure read 0.
  The bench places ``trim_bank`` by name.

xschem leaf with a commented subcircuit line
  xschem writes the top cell's ``.subckt`` line as a comment by default, and
  the bench then found no ``trim_bank``. The netlist rule sets
  ``top_is_subckt``, so every leaf is a real subcircuit in its port order.
