* antler-step gain recovery after an input burst

.include "$ROOT/benches/application.inc"
.include "$ROOT/circuits/ota5.sp"
.include "$ROOT/circuits/servo_ref.sp"
.include "$ROOT/circuits/servo_in.sp"
.include "$ROOT/circuits/servo_out.sp"
.include "$ROOT/circuits/replica_bias.sp"
.include "$ROOT/circuits/antler_core.sp"
.include "$ROOT/circuits/decap.sp"
.include "$ROOT/circuits/antler_step.sp"

* burst level, length and range, one of each a run
.param burst_dbm = 0
.param burst_ns = 100
.param high_range = 1
.param burst_level = {burst_dbm}
.param burst_nanoseconds = {burst_ns}
.param range_select = {high_range}

* tones, as source EMF amplitudes
.param tone = 500e6
.param probe_dbm = -30
.param burst_emf = {sqrt(0.4 * pwr(10, burst_level / 10))}
.param probe_emf = {sqrt(0.4 * pwr(10, probe_dbm / 10))}

* timing
* Each window is four periods. The probe is switched on a settling time ahead
* of it and off at its end, and window times count from the end of the
* burst's falling edge.
.param edge = 1n
.param settle = 7n
.param span = 8n
.param gate = {settle + span}
.param reference = 28n
.param burst_start = 100n
.param burst_length = {burst_nanoseconds * 1e-9}
.param burst_end = {burst_start + burst_length + 2 * edge}
.param after1 = 50n
.param after2 = 100n
.param after3 = 200n
.param after4 = 500n
.param after5 = 1u
.param after6 = 2u
.param after7 = 5u
.param stop = {burst_end + after7 + span + 2 * edge}

* supplies
VDD SUPPLY 0 {vdd}
VRANGE RANGE 0 {vdd * range_select}

* device and board
XDUT VDD 0 RFIN RFOUT RANGE antler_step
XBOND SUPPLY VDD app_supply
XBIN P1 RFIN app_dc_in
XBOUT P2 RFOUT app_dc_out
XCHOKE SUPPLY RFOUT app_choke

* tone envelope
* One pulse a window, in series, so v(ENV) is the EMF amplitude at any time.
VENV0 E0 0 pulse(0 {probe_emf} {reference - settle - edge} {edge} {edge} {gate} 1 1)
VENV1 E1 E0 pulse(0 {probe_emf} {burst_end + after1 - settle - edge} {edge} {edge} {gate} 1 1)
VENV2 E2 E1 pulse(0 {probe_emf} {burst_end + after2 - settle - edge} {edge} {edge} {gate} 1 1)
VENV3 E3 E2 pulse(0 {probe_emf} {burst_end + after3 - settle - edge} {edge} {edge} {gate} 1 1)
VENV4 E4 E3 pulse(0 {probe_emf} {burst_end + after4 - settle - edge} {edge} {edge} {gate} 1 1)
VENV5 E5 E4 pulse(0 {probe_emf} {burst_end + after5 - settle - edge} {edge} {edge} {gate} 1 1)
VENV6 E6 E5 pulse(0 {probe_emf} {burst_end + after6 - settle - edge} {edge} {edge} {gate} 1 1)
VENV7 E7 E6 pulse(0 {probe_emf} {burst_end + after7 - settle - edge} {edge} {edge} {gate} 1 1)
VBURST ENV E7 pulse(0 {burst_emf} {burst_start} {edge} {edge} {burst_length} 1 1)

* time grid in the probe windows
* Left to the truncation error alone, the steps give about 10 points a period
* at the probe level and read the gain 0.15 dB low. Breakpoints every 0.25 ns
* give about 35 points a period, 0.01 dB below a 10 ps run, and between the
* windows the steps still grow to 5 ns while only the bias settles. The burst
* needs no grid, as its own swing holds the steps to about 60 a period.
.param quarter = 0.25n
.param cycles = {(gate + 2 * edge) / (4 * quarter)}
VGRID0 G0 0 pulse(0 1 {reference - settle - edge} {quarter} {quarter} {quarter} {4 * quarter} {cycles})
VGRID1 G1 G0 pulse(0 1 {burst_end + after1 - settle - edge} {quarter} {quarter} {quarter} {4 * quarter} {cycles})
VGRID2 G2 G1 pulse(0 1 {burst_end + after2 - settle - edge} {quarter} {quarter} {quarter} {4 * quarter} {cycles})
VGRID3 G3 G2 pulse(0 1 {burst_end + after3 - settle - edge} {quarter} {quarter} {quarter} {4 * quarter} {cycles})
VGRID4 G4 G3 pulse(0 1 {burst_end + after4 - settle - edge} {quarter} {quarter} {quarter} {4 * quarter} {cycles})
VGRID5 G5 G4 pulse(0 1 {burst_end + after5 - settle - edge} {quarter} {quarter} {quarter} {4 * quarter} {cycles})
VGRID6 G6 G5 pulse(0 1 {burst_end + after6 - settle - edge} {quarter} {quarter} {quarter} {4 * quarter} {cycles})
VGRID7 GRID G6 pulse(0 1 {burst_end + after7 - settle - edge} {quarter} {quarter} {quarter} {4 * quarter} {cycles})
RGRID GRID 0 1k

* ports
BSRC S 0 v = v(ENV) * sin(2 * pi * tone * time)
RSRC S P1 50
RLOAD P2 0 50

* window times for the control section
.csparam tone = {tone}
.csparam span = {span}
.csparam edge = {edge}
.csparam reference = {reference}
.csparam burst_start = {burst_start}
.csparam burst_length = {burst_length}
.csparam burst_end = {burst_end}
.csparam after1 = {after1}
.csparam after2 = {after2}
.csparam after3 = {after3}
.csparam after4 = {after4}
.csparam after5 = {after5}
.csparam after6 = {after6}
.csparam after7 = {after7}
.csparam stop = {stop}

.control
set num_threads=1
save v(S) v(P2) v(RFIN) v(xdut.xcore.fbg) v(xdut.xcore.fbd) v(xdut.xcore.xrn_fsw) v(xdut.xcore.d1) v(xdut.xcore.in2) v(xdut.vg1) i(VDD)
tran 50p $&stop 0 5n

* write window list
* Each row gives the window's time after the burst. The burst's own window is
* the last 25 periods of its flat top.
let burst_to = burst_start + edge + burst_length
let burst_from = burst_to - 50n
let burst_after = burst_from - burst_end
let reference_to = reference + span
let reference_after = reference - burst_end
echo "# kind start_s stop_s frequency_hz after_s" > windows.txt
echo "reference $&reference $&reference_to $&tone $&reference_after" >> windows.txt
echo "burst $&burst_from $&burst_to $&tone $&burst_after" >> windows.txt
foreach index 1 2 3 4 5 6 7
  let after = after$index
  let start = burst_end + after
  let end = start + span
  echo "after $&start $&end $&tone $&after" >> windows.txt
end

* write waveforms
let source = v(s)
let output = v(p2)
let rfin = v(rfin)
let fbg = v(xdut.xcore.fbg)
let fbd = v(xdut.xcore.fbd)
let fsw = v(xdut.xcore.xrn_fsw)
let drain = v(xdut.xcore.d1)
let gate2 = v(xdut.xcore.in2)
let vg1 = v(xdut.vg1)
let idd = -i(vdd)
echo "# time source output rfin fbg fbd fsw drain gate2 vg1 idd" > overload.txt
set wr_singlescale
set appendwrite
wrdata overload.txt source output rfin fbg fbd fsw drain gate2 vg1 idd
rusage time tranpoints
.endc
.end
