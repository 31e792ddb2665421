* antler-step application circuit

* board DC blocks
* 470 pF at RFIN keeps its time constant with R_G1 (1.5 kohm) under 1 us
.subckt app_dc_in PORT PIN
CB PORT PIN 470p
.ends app_dc_in

.subckt app_dc_out PORT PIN
CB PORT PIN 10n
.ends app_dc_out

* output choke
* 1 uH, 0.5 ohm series and 18.8 kohm parallel, a Q of 30 at 100 MHz
.subckt app_choke SUPPLY PIN
LCH SUPPLY X 1u
RS X PIN 0.5
RP SUPPLY PIN 18.8k
.ends app_choke

* supply connection
* A bond wire's 1 nH and 0.1 ohm, so that signal current returned through VDD
* meets the on-chip decap. VSS is down-bonded to the package paddle, so the
* benches keep it ideal.
.subckt app_supply BOARD PIN
LBOND BOARD X 1n
RBOND X PIN 0.1
.ends app_supply
