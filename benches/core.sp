Spalm core alone, start-up from enable at three tune currents
.include ../spice/spalm.sp

* SUPPLY, CONTROL AND BIAS
* spalm_ready turns the bench's en into run, runb and the fast-settle hold,
* and spalm_bias supplies itail, ibuf and vbm through its own output devices
* and filters. The bench's current sources stand in for the V2I, each with
* 1 Mohm across it. The tune currents are the V2I's at vtune 0.2, 0.7 and
* 1.2 V at tt.
vdd vdd 0 {vdd}
iref vdd ibias 100u
rref vdd ibias 1meg
vpd pdsrc 0 0
rpd pdsrc pd 1k
ven ensrc 0 dc 0 pulse(0 {vdd} 2n 100p 100p 1 2)
ren ensrc en 1k
xready vdd 0 pd en pdi pdb run runb settle settleb spalm_ready
xreadyw 0 pdi pdb run runb settle settleb spalm_ready_wires
xbias vdd 0 ibias pdi pdb settle settleb itail ibuf ifold vbm spalm_bias
rfold ifold 0 100
itune vdd itune dc 2.85m
ritune vdd itune 1meg

* CORE, COILS AND THE BUFFER AS ITS LOAD, as in spalm
xcore vdd 0 tp tn lp ln lc run runb settle vbm itail itune spalm_core
xtank tp tn vdd 0 spalm_coil l=8.75n q=10
xmiller lp ln lc 0 spalm_coil l=9n q=10
xbuffer vdd 0 tp tn run settle settleb outp outn ibuf spalm_buffer
xbufferw 0 outp outn ibuf spalm_buffer_wires
xroutes 0 tp tn lp ln spalm_routes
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
  if $label = 2
    alter itune dc = 2.85m
  end
  if $label = 7
    alter itune dc = 1.66m
  end
  if $label = 12
    alter itune dc = 0.32m
  end

  * REFERENCE: enabled from the start and kicked hard, for the end amplitude
  alter @ven[pulse] = [ $&supply $&supply 0 100p 100p 1 2 ]
  alter @ikick[pulse] = [ 0 1m 0.1n 10p 10p 0.5n 1 ]
  tran 5p 40n 0 5p
  let tank = v(tp) - v(tn)
  wrdata reference_{$label}.dat tank
  destroy all

  * START-UP: enable released at 2 ns with the 10 uA kick, run five time
  * constants of the Miller gate bias past release
  alter @ven[pulse] = [ 0 $&supply 2n 100p 100p 1 2 ]
  alter @ikick[pulse] = [ 0 10u 2n 10p 10p 0.5n 1 ]
  tran 5p 115n 0 5p
  let tank = v(tp) - v(tn)
  wrdata startup_{$label}.dat tank
  destroy all
end
.endc

.end
