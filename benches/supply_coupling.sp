* antler-step supply to output coupling

.include "$ROOT/benches/application.inc"
.include "$ROOT/circuits/ota5.sp"
.include "$ROOT/circuits/servo_ref.sp"
.include "$ROOT/circuits/servo_in.sp"
.include "$ROOT/circuits/servo_out.sp"
.include "$ROOT/circuits/replica_bias.sp"
.include "$ROOT/circuits/antler_core.sp"
.include "$ROOT/circuits/decap.sp"
.include "$ROOT/circuits/antler_step.sp"

.param range_tie = 1

* supplies
* A unit AC ripple on the board supply makes the output level in dB the
* coupling. The high range ties RANGE to the board supply, ripple and all.
VDD SUPPLY 0 dc {vdd} ac 1
ERANGE RANGE 0 SUPPLY 0 {range_tie}

* device and board
XDUT VDD 0 RFIN RFOUT RANGE antler_step
XBOND SUPPLY VDD app_supply
XBIN P1 RFIN app_dc_in
XBOUT P2 RFOUT app_dc_out
XCHOKE SUPPLY RFOUT app_choke

* ports
RSRC P1 0 50
RLOAD P2 0 50

* start Newton near the bias
.include "$ROOT/benches/bias_nodeset.inc"

.control
set num_threads=1

foreach range high low
  * sweep the ripple
  ac dec 40 1e7 3e9
  let coupling = vdb(p2)
  meas ac at_100mhz find coupling at=100e6
  meas ac at_1ghz find coupling at=1e9
  meas ac worst max coupling from=1e7 to=3e9

  * find where the worst lies
  * It often lies on the 10 MHz edge of the sweep, where a crossing search
  * fails, so the frequency is read from the sweep's own points.
  let peak = (coupling ge worst - 1e-6) * real(frequency)
  let worst_mhz = vecmax(peak) / 1e6

  * print the figures
  echo "coupling_100mhz_db_$range = $&at_100mhz"
  echo "coupling_1ghz_db_$range = $&at_1ghz"
  echo "coupling_worst_db_$range = $&worst"
  echo "coupling_worst_mhz_$range = $&worst_mhz"

  * switch to the low range
  alterparam range_tie = 0
  reset
end
.endc
.end
