* antler-step MOS capacitor C(V)

* bias one compensation unit
* gate on the gate line; source, drain and bulk on VSS
VLINE LINE 0 dc 0 ac 1
XCO 0 LINE 0 0 sg13_lv_nmos w=60u l=5u ng=6

* bias one VB filter unit
* gate on VB; source, drain and well on VDD. VSG sets VB below the supply.
VDD VDD 0 {vdd}
VSG VDD VB dc 0 ac 1
XCVB VDD VB VDD VDD sg13_lv_pmos w=200u l=0.5u ng=20

.control
set num_threads=1

* step the bias and read C at 100 kHz
* The gate lines sit 0.50 to 0.73 V above VSS and VB 0.62 to 0.83 V below
* VDD over every corner and both temperature ends, so one grid covers both.
let bias = 0.44
while bias lt 0.8599
  alter vline dc = bias
  alter vsg dc = bias
  ac lin 1 100k 100k
  let co_pf = -imag(i(vline)) / (2 * pi * 100k) / 1p
  let cvb_pf = -imag(i(vsg)) / (2 * pi * 100k) / 1p
  let mv = floor(bias * 1000 + 0.5)
  echo "co_pf_$&mv = $&co_pf"
  echo "cvb_pf_$&mv = $&cvb_pf"
  let bias = bias + 0.02
end

* read the gate leakage of each unit at the top of its window
alter vline dc = 0.74
alter vsg dc = 0.84
op
let co_leak_na = -i(vline) / 1n
let cvb_leak_na = -i(vsg) / 1n
echo "co_leak_na = $&co_leak_na"
echo "cvb_leak_na = $&cvb_leak_na"
.endc
.end
