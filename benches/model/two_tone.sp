* antler-step two tones for the model fit

.include "setup.inc"
.include "dut.inc"

* available power of each tone
.param tone_dbm = -25
.param tone_emf = {sqrt(0.4 * 10**(tone_dbm / 10))}
.param range_level = {vdd}

* supplies
VDD VDD 0 {vdd}
VRANGE RANGE 0 {range_level}

* device and board
XDUT VDD 0 RFIN RFOUT RANGE dut
XBIN P1 RFIN app_dc_in
XBOUT P2 RFOUT app_dc_out
XCHOKE VDD RFOUT app_choke

* tones at 500 and 520 MHz
* Both start at zero, so the board blocks see no step and the third-order
* products at 480 and 540 MHz fall on the 20 MHz grid of a 50 ns window.
* The second starts in antiphase, so the pair's switch-on holds almost no low
* frequency. In phase, the coupling corners' decaying response leaked into the
* product bins and read the transistors' intercept 0.9 dB low at fast.
VTONE1 S1 0 dc 0 sin(0 {tone_emf} 500e6)
VTONE2 S S1 dc 0 sin(0 {-tone_emf} 520e6)
RSRC S P1 50
RLOAD P2 0 50

.control
set num_threads=1
save v(P2)

* settle 10 ns, then take one 50 ns period of the pair
tran 20p 60n 10n 20p
linearize v(P2)
wrdata two_tone.txt v(P2)
.endc
.end
