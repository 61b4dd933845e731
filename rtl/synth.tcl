# Control logic to sg13g2_stdcell

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic

# pick the top, cistap_ctrl or cistap3_ctrl
if {[info exists ::env(CTRL_TOP)]} {
  set top $::env(CTRL_TOP)
} else {
  set top cistap_ctrl
}
if {$top ni {cistap_ctrl cistap3_ctrl}} {
  error "CTRL_TOP is $top, not cistap_ctrl or cistap3_ctrl"
}

# read cells and elaborate
yosys read_liberty -lib $liberty
yosys read_slang rtl/cistap_decode.sv rtl/cistap_trim_chain.sv rtl/$top.sv --top $top
yosys hierarchy -check -top $top

# map generic logic
yosys synth -top $top -flatten

# map flops and gates to the kit
# The library has no plain flop with asynchronous set, so dfflibmap folds the
# set bits of code 4 into reset flops with inverters around them.
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# tie constants and buffer port-to-port connections
# scan_out and the last code's bit 2 are one net, and the buffer keeps them
# apart in SPICE.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge

# report and write
yosys tee -o $out/$top.cells.txt stat -liberty $liberty
yosys check -assert
yosys write_verilog -noattr -noexpr -nohex -nodec $out/$top.v
