* antler-step output compression, high range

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
* KLU as in the chain bench, with the same figures on the resistance extraction
.options klu

.param amplitude = 1m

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

* start Newton near the bias
* From zero, the operating point of one extraction once converged to a false
* solution with RFIN at kilovolts, so the gate lines start near their bias.
* The servos' nodes of benches/bias_nodeset.inc stay out: KLU, which this
* deck uses, stopped on them with "KLU mode cannot create a new element".
.nodeset v(rfin)=0.65 v(xdut.vg1)=0.65 v(xdut.vg2)=0.6 v(xdut.vb)=0.6

.control
set num_threads=1
save v(P2)
echo "# pin_dbm pout_dbm" > p1db.txt

* step the available input power
* Two small-signal levels give the reference gain, and the steps start again
* at -20 dBm, well below compression, because each level is a transient of
* the extracted core.
foreach level -40 -38 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2
  let pin = $level
  let emf = sqrt(400e-3 * 10^(pin/10))
  alterparam amplitude = $&emf
  reset

  * settle four periods, then take two
  tran 20p 12n 8n 20p
  linearize v(P2)
  let phase = 2*pi*500e6*time
  let inphase = 2*mean(v(P2)*sin(phase))
  let quadrature = 2*mean(v(P2)*cos(phase))
  let pout = 10*log10((inphase^2 + quadrature^2)/100/1e-3)
  echo "$&pin $&pout" >> p1db.txt
  destroy
end
.endc
.end
