* antler-step servo loop gain

.include "$ROOT/benches/application.inc"
.include "$ROOT/circuits/ota5.sp"
.include "$ROOT/circuits/servo_ref.sp"
.include "$ROOT/circuits/servo_in.sp"
.include "$ROOT/circuits/servo_out.sp"
.include "$ROOT/circuits/antler_core.sp"
.include "$ROOT/circuits/decap.sp"

* supplies
VDD SUPPLY 0 {vdd}
VRH RH 0 {vdd}
VRL RL 0 0

* high range, both loops broken between OUT and VG
XBONDH SUPPLY VDDH app_supply
XDECAPH VDDH 0 decap
XREFH VDDH 0 RH REFH RANGEHH servo_ref
XINH VDDH 0 RANGEHH REFH O_IN_HIGH G_IN_HIGH VBH servo_in
XOUTH VDDH 0 REFH O_OUT G_OUT servo_out
XCOREH VDDH 0 RFINH RFOUTH G_IN_HIGH G_OUT VBH RH antler_core
XBINH P1H RFINH app_dc_in
XBOUTH P2H RFOUTH app_dc_out
XCHOKEH SUPPLY RFOUTH app_choke
RSH P1H 0 50
RLH P2H 0 50

* low range, input loop broken
XBONDL SUPPLY VDDL app_supply
XDECAPL VDDL 0 decap
XREFL VDDL 0 RL REFL RANGEHL servo_ref
XINL VDDL 0 RANGEHL REFL O_IN_LOW G_IN_LOW VBL servo_in
XOUTL VDDL 0 REFL VG2L VG2L servo_out
XCOREL VDDL 0 RFINL RFOUTL G_IN_LOW VG2L VBL RL antler_core
XBINL P1L RFINL app_dc_in
XBOUTL P2L RFOUTL app_dc_out
XCHOKEL SUPPLY RFOUTL app_choke
RSL P1L 0 50
RLL P2L 0 50

* injection at each break
* The series source closes the loop at DC and injects voltage; the shunt
* source injects current, and the two runs give the loop gain exactly.
VI_IN_HIGH G_IN_HIGH O_IN_HIGH dc 0 ac 0
II_IN_HIGH 0 G_IN_HIGH dc 0 ac 0
VI_IN_LOW G_IN_LOW O_IN_LOW dc 0 ac 0
II_IN_LOW 0 G_IN_LOW dc 0 ac 0
VI_OUT G_OUT O_OUT dc 0 ac 0
II_OUT 0 G_OUT dc 0 ac 0

.save v(G_IN_HIGH) v(O_IN_HIGH) v(G_IN_LOW) v(O_IN_LOW) v(G_OUT) v(O_OUT)
+ i(VI_IN_HIGH) i(VI_IN_LOW) i(VI_OUT)

* start Newton near the bias
* These are the typical operating point (tt, 1.2 V, 27 C) moved 30% of the
* way to that of slow, -40 C and 1.08 V, rounded to 10 mV, from hand runs of
* this deck with `op`. From the gate lines alone, and at slow, -40 C and
* 1.08 V from the typical point too, Newton failed and fell back to gmin
* stepping, which tripled each operating point and took the bench past its
* 6 minutes on a loaded machine. Newton releases them, so they do not hold
* the answer. The range switches' own nodes follow RANGE and are left out.

* gate lines and references
.nodeset v(rfinh)=0.66 v(g_in_high)=0.66 v(g_out)=0.62 v(vbh)=0.38 v(refh)=0.43
.nodeset v(rfinl)=0.64 v(g_in_low)=0.64 v(vg2l)=0.62 v(vbl)=0.46 v(refl)=0.43
* high-range servos
.nodeset v(xinh.da)=0.56 v(xinh.db)=0.57 v(xinh.ga)=0.57 v(xinh.gb)=0.75
.nodeset v(xinh.pr)=0.62 v(xinh.t1)=0.71 v(xinh.t3)=0.61 v(xinh.sa)=0.01 v(xinh.sb)=0.05 v(xinh.sc)=0.02
.nodeset v(xinh.vbd)=0.38 v(xinh.bsd)=1.09 v(xinh.xota.d)=0.47 v(xinh.xota.t)=0.17
.nodeset v(xouth.da)=0.59 v(xouth.db)=0.60 v(xouth.ga)=0.53 v(xouth.gb)=0.72
.nodeset v(xouth.pr)=0.62 v(xouth.t1)=0.67 v(xouth.t3)=0.58 v(xouth.sa)=0.01 v(xouth.sb)=0.05 v(xouth.xota.d)=0.47 v(xouth.xota.t)=0.20
* low-range servos
.nodeset v(xinl.da)=0.60 v(xinl.db)=0.62 v(xinl.ga)=0.54 v(xinl.gb)=0.74
.nodeset v(xinl.pr)=0.62 v(xinl.t1)=0.69 v(xinl.t3)=0.59 v(xinl.sa)=0.02 v(xinl.sb)=0.07 v(xinl.sc)=0.04
.nodeset v(xinl.vbd)=0.46 v(xinl.bsd)=1.11 v(xinl.xota.d)=0.46 v(xinl.xota.t)=0.21
.nodeset v(xoutl.da)=0.59 v(xoutl.db)=0.60 v(xoutl.ga)=0.53 v(xoutl.gb)=0.72
.nodeset v(xoutl.pr)=0.62 v(xoutl.t1)=0.67 v(xoutl.t3)=0.58 v(xoutl.sa)=0.01 v(xoutl.sb)=0.05 v(xoutl.xota.d)=0.47 v(xoutl.xota.t)=0.20

.control
set num_threads=1

* inject voltage, then current, at both input-stage breaks together
* The two halves meet only at the ideal supply, so neither sees the other's
* injection. Every ac run solves the operating point again, so fewer runs
* save most of the bench's time.
alter vi_in_high acmag = 1
alter vi_in_low acmag = 1
ac dec 20 10 1e10
let tv_in_high = -v(o_in_high) / v(g_in_high)
let tv_in_low = -v(o_in_low) / v(g_in_low)
set voltage_in = $curplot
alter vi_in_high acmag = 0
alter vi_in_low acmag = 0

alter ii_in_high acmag = 1
alter ii_in_low acmag = 1
ac dec 20 10 1e10
let ti_in_high = i(vi_in_high) / (1 - i(vi_in_high))
let ti_in_low = i(vi_in_low) / (1 - i(vi_in_low))
set current_in = $curplot
alter ii_in_high acmag = 0
alter ii_in_low acmag = 0

* inject voltage, then current, at the output-stage break
alter vi_out acmag = 1
ac dec 20 10 1e10
let tv_out = -v(o_out) / v(g_out)
set voltage_out = $curplot
alter vi_out acmag = 0

alter ii_out acmag = 1
ac dec 20 10 1e10
let ti_out = i(vi_out) / (1 - i(vi_out))
alter ii_out acmag = 0

* gather the other runs in this last one
let tv_in_high = {$voltage_in}.tv_in_high
let tv_in_low = {$voltage_in}.tv_in_low
let ti_in_high = {$current_in}.ti_in_high
let ti_in_low = {$current_in}.ti_in_low
let tv_out = {$voltage_out}.tv_out

* combine and find each margin
let ugf_hz = 0
let pm_deg = 0
foreach loop in_high in_low out
  * A failed measure keeps the last loop's value, so clear it first
  unlet ugf_hz pm_deg
  let tv = tv_$loop
  let ti = ti_$loop
  let t = (tv * ti - 1) / (tv + ti + 2)
  let t_mag = mag(t)
  let t_phase = 180 + cph(t) * 180 / pi
  meas ac ugf_hz when t_mag=1 fall=1
  meas ac pm_deg find t_phase at=$&ugf_hz
  let dc_db = db(t[0])
  let ugf_mhz = ugf_hz / 1e6
  echo "dc_gain_db_$loop = $&dc_db"
  echo "ugf_mhz_$loop = $&ugf_mhz"
end
.endc
.end
