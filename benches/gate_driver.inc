* Gate driver bench: supplies, select edge and figures

.options method=gear reltol=1e-4

* feed the driver from its own source, for its static current
Vdd vdd 0 {vdd}
Vdrv vdd_drv 0 {vdd}

* drive the decoder input, select high from 1 to 16 ns
Vphase phase 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 16n 0 16.05n {vdd}

.control
set num_threads=1
save vdd phase sel on off xsw_in.gs0 i(vdrv)
tran 2p 32n

* measure delays from the driver input and edges from 10 to 90 %
* Raw measures go to /dev/null, so the log holds only the figures below.
let supply = v(vdd)[0]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
meas tran on_rise_delay trig v(sel) val=$&half rise=1 targ v(on) val=$&half rise=1 > /dev/null
meas tran on_fall_delay trig v(sel) val=$&half fall=1 targ v(on) val=$&half fall=1 > /dev/null
meas tran off_fall_delay trig v(sel) val=$&half rise=1 targ v(off) val=$&half fall=1 > /dev/null
meas tran off_rise_delay trig v(sel) val=$&half fall=1 targ v(off) val=$&half rise=1 > /dev/null
meas tran on_rise_edge trig v(on) val=$&low rise=1 targ v(on) val=$&high rise=1 > /dev/null
meas tran on_fall_edge trig v(on) val=$&high fall=1 targ v(on) val=$&low fall=1 > /dev/null
meas tran off_rise_edge trig v(off) val=$&low rise=1 targ v(off) val=$&high rise=1 > /dev/null
meas tran off_fall_edge trig v(off) val=$&high fall=1 targ v(off) val=$&low fall=1 > /dev/null

* measure the decoder's own delay and the edge it gives the driver
* The driver's input capacitance loads the decoder cell, so a larger first
* inverter moves delay from the driver into the decoder.
meas tran decoder_rise_delay trig v(phase) val=$&half fall=1 targ v(sel) val=$&half rise=1 > /dev/null
meas tran decoder_fall_delay trig v(phase) val=$&half rise=1 targ v(sel) val=$&half fall=1 > /dev/null
meas tran select_rise_edge trig v(sel) val=$&low rise=1 targ v(sel) val=$&high rise=1 > /dev/null
meas tran select_fall_edge trig v(sel) val=$&high fall=1 targ v(sel) val=$&low fall=1 > /dev/null

* measure the series gate time constant, on edge to 63 % of the swing
let rising = 0.632 * supply
let falling = 0.368 * supply
meas tran gate_rise_tau trig v(on) val=$&half rise=1 targ v(xsw_in.gs0) val=$&rising rise=1 > /dev/null
meas tran gate_fall_tau trig v(on) val=$&half fall=1 targ v(xsw_in.gs0) val=$&falling fall=1 > /dev/null

* measure the static current in both states
* The gate capacitance is nonlinear and its tail through 10 kOhm still
* draws tens of nA 6 ns after an edge at ss_cold, so the windows end 15 ns
* after each edge.
meas tran current_selected avg i(vdrv) from=15n to=16n > /dev/null
meas tran current_idle avg i(vdrv) from=31n to=32n > /dev/null

* print the worst edge of each figure
let on_delay = max(on_rise_delay, on_fall_delay)
let off_delay = max(off_rise_delay, off_fall_delay)
let gate_driver_delay_ns = 1e9 * max(on_delay, off_delay)
let gate_driver_on_delay_ps = 1e12 * on_delay
let gate_driver_off_delay_ps = 1e12 * off_delay
let gate_driver_on_edge_ps = 1e12 * max(on_rise_edge, on_fall_edge)
let gate_driver_off_edge_ps = 1e12 * max(off_rise_edge, off_fall_edge)
let decoder_delay_ps = 1e12 * max(decoder_rise_delay, decoder_fall_delay)
let select_edge_ps = 1e12 * max(select_rise_edge, select_fall_edge)
let gate_rc_tau_ns = 1e9 * max(gate_rise_tau, gate_fall_tau)
let gate_driver_static_na = 1e9 * max(abs(current_selected), abs(current_idle))
echo "gate_driver_delay_ns = $&gate_driver_delay_ns"
echo "gate_driver_on_delay_ps = $&gate_driver_on_delay_ps"
echo "gate_driver_off_delay_ps = $&gate_driver_off_delay_ps"
echo "gate_driver_on_edge_ps = $&gate_driver_on_edge_ps"
echo "gate_driver_off_edge_ps = $&gate_driver_off_edge_ps"
echo "decoder_delay_ps = $&decoder_delay_ps"
echo "select_edge_ps = $&select_edge_ps"
echo "gate_rc_tau_ns = $&gate_rc_tau_ns"
echo "gate_driver_static_na = $&gate_driver_static_na"
.endc
