Spalm start-up from enable at vtune 0.2, 0.7 and 1.2 V
.include ../spice/spalm.sp

* SUPPLY AND PINS
vdd vdd 0 {vdd}
iref vdd ibias 100u
rref vdd ibias 1meg
vpd pdsrc 0 0
rpd pdsrc pd 1k
ven ensrc 0 dc 0 pulse(0 {vdd} 2n 100p 100p 1 2)
ren ensrc en 1k
vtune tunesrc 0 0.2
rtune tunesrc vtune 1k
xdut vdd 0 ibias en pd vtune outp outn tp tn spalm
* 100 ohm differential receiver, centre-tapped to ground
rloadp outp 0 50
rloadn outn 0 50

* 10 uA differential kick for 0.5 ns, at the enable edge
ikick tn tp dc 0 pulse(0 10u 2n 10p 10p 0.5n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save tp tn
let supply = @vdd[dc]
* A 5 ps step gives t90 within 1 ps of a 2 ps one at a third of the time,
* which the mismatch run needs. It reads every frequency about 420 ppm
* lower, so the band is taken from the tune bench's 2 ps runs.

foreach label 02 07 12
  let vt = $label / 10
  alter vtune dc = $&vt

  * REFERENCE: enabled from the start and kicked hard, for the end amplitude
  alter @ven[pulse] = [ $&supply $&supply 0 100p 100p 1 2 ]
  alter @ikick[pulse] = [ 0 1m 0.1n 10p 10p 0.5n 1 ]
  tran 5p 40n 0 5p
  let tank = v(tp) - v(tn)
  wrdata reference_{$label}.dat tank
  destroy all

  * START-UP: enable released at 2 ns with the 10 uA kick. The Miller gate
  * bias (20 kohm into Cc and the gate, about 22 ns) is the slowest node that
  * release disturbs, so the run goes on five of its time constants.
  alter @ven[pulse] = [ 0 $&supply 2n 100p 100p 1 2 ]
  alter @ikick[pulse] = [ 0 10u 2n 10p 10p 0.5n 1 ]
  tran 5p 115n 0 5p
  let tank = v(tp) - v(tn)
  wrdata startup_{$label}.dat tank
  destroy all
end
.endc

.end
