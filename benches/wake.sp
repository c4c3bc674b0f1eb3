Spalm wake, power-up and enable step at vtune 0.7 V
.include ../spice/spalm.sp

* SUPPLY AND PINS
* Sources are pulses so that the power-up run can ramp vdd and the reference
* from zero; every other run holds them flat.
vdd vdd 0 pulse({vdd} {vdd} 0 1n 1n 1 2)
iref vdd ibias pulse(100u 100u 0 1n 1n 1 2)
rref vdd ibias 1meg
vpd pdsrc 0 pulse(0 0 0 100p 100p 1 2)
rpd pdsrc pd 1k
ven ensrc enpulse pulse({vdd} {vdd} 0 100p 100p 1 2)
* takes en low for the short pulse of the enable-step run
venpulse enpulse 0 pulse(0 0 0 100p 100p 1 2)
ren ensrc en 1k
vtune tunesrc 0 0.7
rtune tunesrc vtune 1k
xdut vdd 0 ibias en pd vtune outp outn tp tn spalm
* 100 ohm differential receiver, centre-tapped to ground
rloadp outp 0 50
rloadn outn 0 50

* Every start grows from 1 uA held across the tank, which stands for the
* mismatch that starts a real tank and leaves the frequency alone.
ioffset tn tp dc 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* Every run lets the step grow while the tank is quiet. A tight truncation
* tolerance keeps the steps near 5 ps while it swings, and the same settings
* in every run give the same numerical frequency error, under 1 ppm apart.
option reltol=1e-4 trtol=1
save tp tn pd en vdd xdut.xready.ready xdut.settle xdut.xcore.xg xdut.xbias.ntf xdut.vbm
+ xdut.xbias.npf xdut.xv2i.nflf xdut.xbuffer.tailgate
let supply = @vdd[pulse][1]
let half = supply / 2
let hold = 300n

* ENABLE STEP: from a settled standby, en rises at 20 ns. Its stretch while
* the fast-settle switches still hold every filtered gate on its diode is the
* en-high reference of every run. Once the switches are open and settled, en
* goes low for 20 ns at 640 ns, and the run stops 250 ns after the switches
* open again.
alter @ven[pulse] = [ 0 $&supply 20n 100p 100p 1 2 ]
alter @venpulse[pulse] = [ 0 -$&supply 640n 100p 100p 20n 1 ]
stop when time > 660n
tran 10p 4u 0 1n
delete all
stop when v(xdut.settle) < $&half
resume
let stop_at = time[length(time) - 1] + 250n
delete all
stop when time > $&stop_at
resume
let tank = v(tp) - v(tn)
let settle = v(xdut.settle)
* the filtered gates, whose first sample is the standby operating point
let xg = v(xdut.xcore.xg)
let ntf = v(xdut.xbias.ntf)
let vbm = v(xdut.vbm)
let npf = v(xdut.xbias.npf)
let nflf = v(xdut.xv2i.nflf)
let tailgate = v(xdut.xbuffer.tailgate)
wrdata step.dat tank en settle xg ntf vbm npf nflf tailgate
delete all
destroy all
alter @ven[pulse] = [ $&supply $&supply 0 100p 100p 1 2 ]
alter @venpulse[pulse] = [ 0 0 0 100p 100p 1 2 ]

* WAKE: pd falls at 0.5 us with en high. The run stops when ready rises and
* goes on for 300 ns of oscillation, so the quiet part takes long steps.
alter @vpd[pulse] = [ $&supply 0 0.5u 100p 100p 1 2 ]
stop when v(xdut.xready.ready) > $&half
tran 10p 15u 0 20n
let stop_at = time[length(time) - 1] + hold
delete all
stop when time > $&stop_at
resume
let tank = v(tp) - v(tn)
let ready = v(xdut.xready.ready)
let settle = v(xdut.settle)
let xg = v(xdut.xcore.xg)
let ntf = v(xdut.xbias.ntf)
let vbm = v(xdut.vbm)
let npf = v(xdut.xbias.npf)
let nflf = v(xdut.xv2i.nflf)
let tailgate = v(xdut.xbuffer.tailgate)
wrdata wake.dat tank pd en ready settle xg ntf vbm npf nflf tailgate
delete all
destroy all

* LATE ENABLE: as the wake, with en rising 1 us after pd falls
alter @ven[pulse] = [ 0 $&supply 1.5u 100p 100p 1 2 ]
stop when v(xdut.xready.ready) > $&half
tran 10p 15u 0 20n
let stop_at = time[length(time) - 1] + hold
delete all
stop when time > $&stop_at
resume
let tank = v(tp) - v(tn)
let ready = v(xdut.xready.ready)
let settle = v(xdut.settle)
wrdata late.dat tank pd en ready settle
delete all
destroy all

* POWER-UP: vdd, the reference and en ramp from zero in 10 us with pd low.
* The supply starts at zero, so the run starts from uic.
alter @vpd[pulse] = [ 0 0 0 100p 100p 1 2 ]
alter @vdd[pulse] = [ 0 $&supply 0 10u 1n 1 2 ]
alter @iref[pulse] = [ 0 100u 0 10u 1n 1 2 ]
alter @ven[pulse] = [ 0 $&supply 0 10u 1n 1 2 ]
stop when v(xdut.xready.ready) > $&half
tran 10p 30u 0 20n uic
let stop_at = time[length(time) - 1] + hold
delete all
stop when time > $&stop_at
resume
let tank = v(tp) - v(tn)
let ready = v(xdut.xready.ready)
let settle = v(xdut.settle)
let supply_node = v(vdd)
wrdata powerup.dat tank pd en ready settle supply_node
delete all
destroy all
.endc

.end
