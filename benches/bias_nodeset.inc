* antler-step starting point of the operating point

* Newton starts from these node voltages and then releases them, so they
* do not hold the answer. They are the typical operating point (tt, 1.2 V,
* 27 C, high range) rounded to 10 mV, from a hand run of the sp_high run
* deck with `op`. From zero, Newton failed on most decks and needed gmin
* stepping, which cost about 3 s of each run on the resistance extraction,
* and one extraction's run once converged to a false solution with RFIN at
* kilovolts. The range switches' own nodes are left out, because they
* follow RANGE. The instance of antler_step must be named XDUT.

* RFIN and the gate lines
.nodeset v(rfin)=0.63 v(xdut.vg1)=0.63 v(xdut.vg2)=0.60 v(xdut.vb)=0.43

* servo reference
.nodeset v(xdut.xbias.ref)=0.42

* input-stage servo
.nodeset v(xdut.xbias.xin.da)=0.61 v(xdut.xbias.xin.db)=0.61 v(xdut.xbias.xin.ga)=0.53 v(xdut.xbias.xin.gb)=0.74
.nodeset v(xdut.xbias.xin.pr)=0.66 v(xdut.xbias.xin.t1)=0.69 v(xdut.xbias.xin.t3)=0.58
.nodeset v(xdut.xbias.xin.sa)=0.01 v(xdut.xbias.xin.sb)=0.05 v(xdut.xbias.xin.sc)=0.02
.nodeset v(xdut.xbias.xin.vbd)=0.43 v(xdut.xbias.xin.bsd)=1.12
.nodeset v(xdut.xbias.xin.xota.d)=0.50 v(xdut.xbias.xin.xota.t)=0.22

* output-stage servo
.nodeset v(xdut.xbias.xout.da)=0.64 v(xdut.xbias.xout.db)=0.64 v(xdut.xbias.xout.ga)=0.50 v(xdut.xbias.xout.gb)=0.71
.nodeset v(xdut.xbias.xout.pr)=0.66 v(xdut.xbias.xout.t1)=0.65 v(xdut.xbias.xout.t3)=0.55
.nodeset v(xdut.xbias.xout.sa)=0.01 v(xdut.xbias.xout.sb)=0.05
.nodeset v(xdut.xbias.xout.xota.d)=0.50 v(xdut.xbias.xout.xota.t)=0.25
