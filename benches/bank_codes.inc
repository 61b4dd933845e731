* Trim bank code sweep: supplies, ports and figures

* supply each bank from its own source, so current is read per code
Vdd0 vdd0 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vdd4 vdd4 0 {vdd}
Vdd5 vdd5 0 {vdd}
Vdd6 vdd6 0 {vdd}
Vdd7 vdd7 0 {vdd}

* drive each tap from a 50 Ohm port at 0 V, as in the network
V1 tap0 0 dc 0 ac 1 portnum 1 z0 50
V2 tap1 0 dc 0 ac 1 portnum 2 z0 50
V3 tap2 0 dc 0 ac 1 portnum 3 z0 50
V4 tap3 0 dc 0 ac 1 portnum 4 z0 50
V5 tap4 0 dc 0 ac 1 portnum 5 z0 50
V6 tap5 0 dc 0 ac 1 portnum 6 z0 50
V7 tap6 0 dc 0 ac 1 portnum 7 z0 50
V8 tap7 0 dc 0 ac 1 portnum 8 z0 50

.control
set num_threads=1

* print static current per code
op
foreach code 0 1 2 3 4 5 6 7
  let idd = -i(vdd{$code}) * 1e9
  echo "idd_code{$code}_na = $&idd"
end
let idd_zero = -i(vdd0) * 1e9
let idd_one = -i(vdd7) * 1e9
echo "idd_all_zero_na = $&idd_zero"
echo "idd_all_one_na = $&idd_one"

* take admittance at each tap, 28 to 39 GHz in 1 GHz steps
sp lin 12 28e9 39e9
let omega = 2 * pi * real(frequency)
let c28_all = vector(8)
let c39_all = vector(8)
foreach port 1 2 3 4 5 6 7 8
  let code = {$port} - 1
  let s = S_{$port}_{$port}
  let y = (1 - s) / (1 + s) / 50
  let c = imag(y) / omega * 1e15
  let q = imag(y) / real(y)
  let c28 = c[0]
  let q28 = q[0]
  let c39 = c[11]
  let q39 = q[11]
  let c28_all[code] = c28
  let c39_all[code] = c39
  echo "c28_ff_code$&code = $&c28"
  echo "q28_code$&code = $&q28"
  echo "c39_ff_code$&code = $&c39"
  echo "q39_code$&code = $&q39"
  if code eq 4
    let c31 = c[3]
    echo "c31_ff_code4 = $&c31"
  end
end

* find the step between neighbouring codes
let step28 = c28_all[1,7] - c28_all[0,6]
let step39 = c39_all[1,7] - c39_all[0,6]
let step28_min = vecmin(step28)
let step28_max = vecmax(step28)
let step39_min = vecmin(step39)
let step39_max = vecmax(step39)
echo "step28_min_ff = $&step28_min"
echo "step28_max_ff = $&step28_max"
echo "step39_min_ff = $&step39_min"
echo "step39_max_ff = $&step39_max"

* find the worst differential non-linearity in LSB of each band's own mean step
let lsb28 = (c28_all[7] - c28_all[0]) / 7
let lsb39 = (c39_all[7] - c39_all[0]) / 7
let dnl28 = vecmax(abs(step28 / lsb28 - 1))
let dnl39 = vecmax(abs(step39 / lsb39 - 1))
let dnl = (dnl28 + dnl39 + abs(dnl28 - dnl39)) / 2
echo "dnl28_lsb = $&dnl28"
echo "dnl39_lsb = $&dnl39"
echo "dnl_lsb = $&dnl"
.endc
