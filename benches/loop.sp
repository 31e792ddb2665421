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
* From zero, the operating point of one extraction once converged to a false
* solution with RFIN at kilovolts, so the gate lines start near their bias.
.nodeset v(g_in_high)=0.65 v(g_out)=0.6 v(vbh)=0.6 v(g_in_low)=0.65 v(vg2l)=0.6 v(vbl)=0.6

.control
set num_threads=1

foreach loop in_high in_low out
  * inject voltage
  alter vi_$loop acmag = 1
  ac dec 20 10 1e10
  let tv = -v(o_$loop) / v(g_$loop)
  set voltage_plot = $curplot
  alter vi_$loop acmag = 0

  * inject current
  alter ii_$loop acmag = 1
  ac dec 20 10 1e10
  let ti = i(vi_$loop) / (1 - i(vi_$loop))
  alter ii_$loop acmag = 0

  * combine and find the margin
  let tv = {$voltage_plot}.tv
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
