* antler-step servo loops opened at the gate line

.include "$ROOT/benches/application.inc"
.include "$ROOT/circuits/ota5.sp"
.include "$ROOT/circuits/servo_ref.sp"
.include "$ROOT/circuits/servo_in.sp"
.include "$ROOT/circuits/servo_out.sp"
.include "$ROOT/circuits/decap.sp"

* supplies
VDD SUPPLY 0 {vdd}
VRH RH 0 {vdd}
VRL RL 0 0

* forced gate line, swept from 0 to the supply
VSWEEP SWEEP 0 0
EVG VG 0 SWEEP 0 {vdd}

* chips of both ranges
XBONDH SUPPLY VDDH app_supply
XDECAPH VDDH 0 decap
XBONDL SUPPLY VDDL app_supply
XDECAPL VDDL 0 decap

* servos in both ranges
XREFH VDDH 0 RH REFH RANGEHH servo_ref
XREFL VDDL 0 RL REFL RANGEHL servo_ref
XINH VDDH 0 RANGEHH REFH IN_HIGH VG VBH servo_in
XINL VDDL 0 RANGEHL REFL IN_LOW VG VBL servo_in
XOUT VDDH 0 REFH OUT VG servo_out

.save v(VG) v(IN_HIGH) v(IN_LOW) v(OUT)

.control
set num_threads=1
dc VSWEEP 0 1 1m

* count sign changes of OUT - VG for each loop
foreach loop in_high in_low out
  let above = (v($loop) - v(vg)) gt 0
  let n = length(above)
  let flips = abs(above[1,n-1] - above[0,n-2])
  let count = mean(flips) * (n - 1)
  echo "crossings_$loop = $&count"

  * print where the first crossing sits
  let difference = v($loop) - v(vg)
  meas dc vg_$loop when difference=0 cross=1
end
.endc
.end
