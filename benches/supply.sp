* antler-step supply current after a supply ramp

.include "$ROOT/benches/application.inc"
.include "$ROOT/circuits/ota5.sp"
.include "$ROOT/circuits/servo_ref.sp"
.include "$ROOT/circuits/servo_in.sp"
.include "$ROOT/circuits/servo_out.sp"
.include "$ROOT/circuits/replica_bias.sp"
.include "$ROOT/circuits/antler_core.sp"
.include "$ROOT/circuits/decap.sp"
.include "$ROOT/circuits/antler_step.sp"

* solver
.options klu

* high range, quiet
* The same instance, board and ramp as the chain bench's high-range half,
* without the tone, for runs that need the supply current alone.
VDDH SUPPLYH 0 pwl(0 0 10u {vdd})
VCHH CHH 0 pwl(0 0 10u {vdd})
XH VDDH 0 RFINH RFOUTH SUPPLYH antler_step
XBONDH SUPPLYH VDDH app_supply
XBINH P1H RFINH app_dc_in
XBOUTH P2H RFOUTH app_dc_out
XCHOKEH CHH RFOUTH app_choke
RSH P1H 0 50
RLH P2H 0 50

.save i(VDDH) i(VCHH)

.control
set num_threads=1
tran 20n 30u 0 20n

* average over the end of the quiet period
let idd = -i(vddh) - i(vchh)
meas tran idd_final avg idd from=29.5u to=30u
let idd_ma = idd_final / 1m
echo "idd_ma = $&idd_ma"
.endc
.end
