* antler-step output compression with the bias settled

.include "$ROOT/benches/application.inc"
.include "$ROOT/circuits/servo_in.sp"
.include "$ROOT/circuits/servo_out.sp"
.include "$ROOT/circuits/replica_bias.sp"
.include "$ROOT/circuits/antler_core.sp"
.include "$ROOT/circuits/decap.sp"
.include "$ROOT/circuits/antler_step.sp"

* available input power, one step a run
.param pin_dbm = -40
.param pin_level = {pin_dbm}
.param amplitude = {sqrt(0.4 * pwr(10, pin_level / 10))}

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
VSRC S 0 dc 0 sin(0 {amplitude} 500e6)
RSRC S P1 50
RLOAD P2 0 50

.control
set num_threads=1
save v(P2)

* hold the tone 2 us, then take two periods
* A 50 ps step limit keeps the fundamental within 0.005 dB of a 5 ps run at
* -8 dBm and costs a tenth of its CPU time.
tran 50p 2.004u 0.996u 50p
let phase = 2 * pi * 500e6 * time
let in_phase = v(p2) * sin(phase)
let quadrature = v(p2) * cos(phase)

* take the output after 1, 1.5 and 2 us
* Each amplitude is 2/T times the magnitude of the two integrals, T = 4 ns.
meas tran s_1us integ in_phase from=1u to=1.004u
meas tran c_1us integ quadrature from=1u to=1.004u
meas tran s_1us5 integ in_phase from=1.5u to=1.504u
meas tran c_1us5 integ quadrature from=1.5u to=1.504u
meas tran s_2us integ in_phase from=2u to=2.004u
meas tran c_2us integ quadrature from=2u to=2.004u
let pout_1us_dbm = 10 * log10(((s_1us / 2n)^2 + (c_1us / 2n)^2) / 100 / 1e-3)
let pout_1us5_dbm = 10 * log10(((s_1us5 / 2n)^2 + (c_1us5 / 2n)^2) / 100 / 1e-3)
let pout_dbm = 10 * log10(((s_2us / 2n)^2 + (c_2us / 2n)^2) / 100 / 1e-3)
echo "pout_1us_dbm = $&pout_1us_dbm"
echo "pout_1us5_dbm = $&pout_1us5_dbm"
echo "pout_dbm = $&pout_dbm"
.endc
.end
