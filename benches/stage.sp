* stage: one pipeline stage in its fixture on bench clocks, a staircase of held inputs and the residues it gives
.include levels.spice
.param tg=128 ta=32 ta_late=32 tc=0 zero=0 test=0 hold=0 pol=0
.param tswitch=30n tstop=60n
.include stage_sources.spice

* Against reltol=1e-4 the residues of stage one moved by 0.3 mV at most, at half the cost, with trtol at 1, where
* the XSPICE staircase source holds it. At trtol 20 they moved by up to 10 mV, so xtrtol is set to 1 below.
.option reltol=1e-3

.tran 50p {tstop}
.control
set xtrtol=1
save v(xfix.hp) v(xfix.hn) v(xfix.rp) v(xfix.rn) v(dp)
run
wrdata stage.txt v(xfix.hp) v(xfix.hn) v(xfix.rp) v(xfix.rn) v(dp)
.endc
.end
