* antler-step noise figure sweep, high range

.include "$ROOT/benches/application.inc"
.include "$ROOT/circuits/ota5.sp"
.include "$ROOT/circuits/servo_ref.sp"
.include "$ROOT/circuits/servo_in.sp"
.include "$ROOT/circuits/servo_out.sp"
.include "$ROOT/circuits/replica_bias.sp"
.include "$ROOT/circuits/antler_core.sp"
.include "$ROOT/circuits/decap.sp"
.include "$ROOT/circuits/antler_step.sp"

* supplies
VDD SUPPLY 0 {vdd}
VRANGE RANGE 0 {vdd}

* device and board
XDUT VDD 0 RFIN RFOUT RANGE antler_step
XBOND SUPPLY VDD app_supply
XBIN P1 RFIN app_dc_in
XBOUT P2 RFOUT app_dc_out
XCHOKE SUPPLY RFOUT app_choke

* ports
* Both port resistors are noiseless because ngspice would give them the
* circuit temperature. The source share is added at 290 K in the script.
VSRC S 0 dc 0 ac 1
RSRC S P1 50 noisy=0
RLOAD P2 0 50 noisy=0

* The sweep runs on to 3.16 GHz so that 3 GHz lies inside it, and 20 points a
* decade put one exactly on 1 GHz.
.noise v(P2) VSRC dec 20 1e8 3.2e9

* start Newton near the bias
.include "$ROOT/benches/bias_nodeset.inc"

.control
set num_threads=1
run

* take output density
setplot noise1
let sout = onoise_spectrum^2

* take gain from source EMF
ac dec 20 1e8 3.2e9
let gain = mag(v(P2))

* write nf table, one line a frequency
echo "# freq_hz sout_v2_per_hz gain_v_per_v rs_ohm" > noise.nf
let points = length(gain)
let index = 0
while index < points
  let freq = noise1.frequency[index]
  let density = noise1.sout[index]
  let magnitude = gain[index]
  echo "$&freq $&density $&magnitude 50" >> noise.nf
  let index = index + 1
end
.endc
.end
