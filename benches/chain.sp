* antler-step whole circuit from a supply ramp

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
* KLU runs this transient on the resistance extraction about 2.5 times
* faster with the same printed figures. It breaks .noise, so it stays in the
* transient decks.
.options klu

* tone timing
* The tone starts once the bias has settled; the first periods are skipped
* so that the input DC block's transient has died out. The slowest settling
* (slow, -40 C, 1.08 V) ends near 17.4 us with a 1.5 us tail, so 30 us leaves
* the final average 0.0003% from its value at 40 us.
.param tone_start = 30u
.param tone_amp = 20m

* high range
VDDH SUPPLYH 0 pwl(0 0 10u {vdd})
VCHH CHH 0 pwl(0 0 10u {vdd})
XH VDDH 0 RFINH RFOUTH SUPPLYH antler_step
XBONDH SUPPLYH VDDH app_supply
XBINH P1H RFINH app_dc_in
XBOUTH P2H RFOUTH app_dc_out
XCHOKEH CHH RFOUTH app_choke
VSH SH 0 dc 0 sin(0 {tone_amp} 100meg {tone_start})
RSH SH P1H 50
RLH P2H 0 50

* low range
VDDL SUPPLYL 0 pwl(0 0 10u {vdd})
VCHL CHL 0 pwl(0 0 10u {vdd})
XL VDDL 0 RFINL RFOUTL 0 antler_step
XBONDL SUPPLYL VDDL app_supply
XBINL P1L RFINL app_dc_in
XBOUTL P2L RFOUTL app_dc_out
XCHOKEL CHL RFOUTL app_choke
VSL SL 0 dc 0 sin(0 {tone_amp} 100meg {tone_start})
RSL SL P1L 50
RLL P2L 0 50

* time grid for the tone
* A trapezoid with breakpoints every 0.4 ns holds the time step to at least
* 25 points per tone period without shortening the steps of the bias settling.
* The tone costs most of the run on the extracted core, so only 0.1 us of it
* is skipped before the 10 measured periods.
VGRID GRID 0 pulse(0 1 {tone_start} 0.4n 0.4n 0.4n 1.6n)
RGRID GRID 0 1k

.save v(P2H) v(P2L) v(RFINH) i(VDDH) i(VCHH)

.control
set num_threads=1
tran 20n 30.2u 0 20n

* settling of supply current and RFIN bias, before the tone
let idd = -i(vddh) - i(vchh)
let rfin = v(rfinh)
let quiet = time lt 30u
meas tran idd_final avg idd from=29.5u to=30u
meas tran rfin_final avg rfin from=29.5u to=30u
meas tran choke_final avg i(vchh) from=29.5u to=30u
let idd_out = abs(idd - idd_final) gt 0.01 * abs(idd_final)
let rfin_out = abs(rfin - rfin_final) gt 0.01 * abs(rfin_final)
let late = vecmax(((idd_out + rfin_out) gt 0) * quiet * time)
let settle_us = late / 1u
let idd_ma = idd_final / 1m
echo "settle_us = $&settle_us"
echo "idd_ma = $&idd_ma"
let choke_ma = -choke_final / 1m
echo "choke_ma = $&choke_ma"

* tone amplitude over 10 whole periods against the 10 mV available
* The amplitude is 2/T times the magnitude of the two integrals, T = 0.1 us.
let cosine = cos(2 * pi * 100e6 * (time - 30u))
let sine = sin(2 * pi * 100e6 * (time - 30u))
foreach range h l
  let in_phase = v(p2$range) * cosine
  let quadrature = v(p2$range) * sine
  meas tran c_$range integ in_phase from=30.1u to=30.2u
  meas tran s_$range integ quadrature from=30.1u to=30.2u
end
let gain_high_db = 20 * log10(sqrt(c_h^2 + s_h^2) / 0.05u / 10m)
let gain_low_db = 20 * log10(sqrt(c_l^2 + s_l^2) / 0.05u / 10m)
echo "gain_high_db = $&gain_high_db"
echo "gain_low_db = $&gain_low_db"
.endc
.end
