Spalm tune sweep, vtune 0.2 to 1.2 V
.include ../spice/spalm.sp

* SUPPLY AND PINS
vdd vdd 0 {vdd}
iref vdd ibias 100u
rref vdd ibias 1meg
vpd pdsrc 0 pulse(0 0 0 100p 100p 1 2)
rpd pdsrc pd 1k
ven ensrc 0 pulse({vdd} {vdd} 0 100p 100p 1 2)
ren ensrc en 1k
vtune tunesrc 0 0.2
rtune tunesrc vtune 1k
xdut vdd 0 ibias en pd vtune outp outn tp tn spalm
* 100 ohm differential receiver, centre-tapped to ground
rloadp outp 0 50
rloadn outn 0 50

* Small-signal probe of the tank, idle in the transients
iprobe tn tp dc 0 ac 1

* Each point starts from its own operating point with a 1 mA kick across the
* tank. The Miller coupling capacitors then hold their bias from the start, so
* the point has settled long before the measured window.
ikick tn tp dc 0 pulse(0 1m 0.1n 10p 10p 0.5n 1)
* for the restarts of the edge run only
ikick2 tn tp dc 0 pulse(0 0 0 10p 10p 0.5n 1)
ioffset tn tp dc 0

* TAIL SATURATION
* One finger of each tail's output device, as drawn in spalm_core, copies its
* terminal voltages through the sources below, so its operating point gives the
* Vdsat that the extracted core cannot report.
emg mgate 0 xdut.itune 0 1
ems msource 0 xdut.xcore.mms 0 1
emd mdrain 0 xdut.xcore.mt 0 1
xmreplica mdrain mgate msource 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
exg xgate 0 xdut.xcore.xg 0 1
exs xsource 0 xdut.xcore.mts 0 1
exd xdrain 0 xdut.xcore.xd 0 1
xxreplica xdrain xgate xsource 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
let supply = @vdd[dc]

foreach label 02 03 04 05 06 07 08 09 10 11 12
  let vt = $label / 10
  alter vtune dc = $&vt

  * OPERATING POINT
  op
  let itail = abs(@m.xdut.xbias.xptail.msky130_fd_pr__pfet_01v8_lvt[id])
  let ibuf = abs(@m.xdut.xbias.xpbuf.msky130_fd_pr__pfet_01v8_lvt[id])
  let ifold = abs(@m.xdut.xbias.xpfold.msky130_fd_pr__pfet_01v8_lvt[id])
  let itune = abs(@m.xdut.xv2i.xpcg.msky130_fd_pr__pfet_01v8_lvt[id])
  let xcp_tail = -(@r.xdut.xtank.ra[i] + @r.xdut.xtank.rb[i])
  let miller_tail = -(@r.xdut.xmiller.ra[i] + @r.xdut.xmiller.rb[i])
  let buffer_tail = @m.xdut.xbuffer.xtail.msky130_fd_pr__nfet_01v8[id]
  let miller_vdsat = @m.xmreplica.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let xcp_vdsat = @m.xxreplica.msky130_fd_pr__nfet_01v8[vdsat]
  let coil_r = @r.xdut.xtank.ra[resistance] + @r.xdut.xtank.rb[resistance]
  set name = op_{$label}.txt
  echo "vtune $&vt" > $name
  echo "itail $&itail" >> $name
  echo "itune $&itune" >> $name
  echo "ibuf $&ibuf" >> $name
  echo "ifold $&ifold" >> $name
  echo "xcp_tail $&xcp_tail" >> $name
  echo "miller_tail $&miller_tail" >> $name
  echo "buffer_tail $&buffer_tail" >> $name
  echo "miller_vdsat $&miller_vdsat" >> $name
  echo "xcp_vdsat $&xcp_vdsat" >> $name
  echo "coil_r $&coil_r" >> $name
  destroy all

  * SMALL SIGNAL AT THE BAND ENDS
  * At 1 MHz the Miller cell and the buffer sit behind capacitors, so the
  * tank's conductance there is the coil's less the pair's.
  if $label = 2 or $label = 12
    ac lin 1 1e6 1e6
    let y_low = real(1 / (v(tp) - v(tn)))
    echo "y_low $&y_low" >> $name
    destroy all
    ac lin 401 1.5g 4.5g
    let zdiff = v(tp) - v(tn)
    let yre = real(1 / zdiff)
    let yim = imag(1 / zdiff)
    wrdata ac_{$label}.dat yre yim
    destroy all
  end

  * LIMIT CYCLE
  save tp tn outp outn vdd vdd#branch xdut.run xdut.runb xdut.settle xdut.settleb xdut.xcore.gp xdut.xcore.gn xdut.xcore.dp xdut.xcore.dn xdut.xcore.ms xdut.xcore.mt xdut.xcore.mms xdut.xcore.xs xdut.xcore.xd xdut.xcore.xg xdut.xcore.mts xdut.xcore.dts xdut.xcore.dms xdut.itail xdut.itune xdut.xbuffer.dp xdut.xbuffer.dn xdut.xbuffer.sp xdut.xbuffer.sn xdut.xbuffer.tail xdut.xbuffer.leg xdut.xbuffer.tailgate xdut.ibuf
  tran 2p 30n 0 2p
  let tank = v(tp) - v(tn)
  let out = v(outp) - v(outn)
  let idd = -i(vdd)
  wrdata tune_{$label}.dat tank out idd

  * DEVICE VOLTAGES over the last 2500 steps (5 ns)
  let last = length(time) - 1
  let first = last - 2500
  let window = time[first,last]
  let tp_ = v(tp)[first,last]
  let tn_ = v(tn)[first,last]
  let vdd_ = v(vdd)[first,last]
  let run = v(xdut.run)[first,last]
  let runb = v(xdut.runb)[first,last]
  let settle = v(xdut.settle)[first,last]
  let settleb = v(xdut.settleb)[first,last]
  let gp = v(xdut.xcore.gp)[first,last]
  let gn = v(xdut.xcore.gn)[first,last]
  let dp = v(xdut.xcore.dp)[first,last]
  let dn = v(xdut.xcore.dn)[first,last]
  let ms = v(xdut.xcore.ms)[first,last]
  let mt = v(xdut.xcore.mt)[first,last]
  let mms = v(xdut.xcore.mms)[first,last]
  let xs = v(xdut.xcore.xs)[first,last]
  let xd = v(xdut.xcore.xd)[first,last]
  let xg = v(xdut.xcore.xg)[first,last]
  let mts = v(xdut.xcore.mts)[first,last]
  let dts = v(xdut.xcore.dts)[first,last]
  let dms = v(xdut.xcore.dms)[first,last]
  let itail = v(xdut.itail)[first,last]
  let itune = v(xdut.itune)[first,last]
  let bdp = v(xdut.xbuffer.dp)[first,last]
  let bdn = v(xdut.xbuffer.dn)[first,last]
  let bsp = v(xdut.xbuffer.sp)[first,last]
  let bsn = v(xdut.xbuffer.sn)[first,last]
  let btail = v(xdut.xbuffer.tail)[first,last]
  let bleg = v(xdut.xbuffer.leg)[first,last]
  let btailgate = v(xdut.xbuffer.tailgate)[first,last]
  let ibuf = v(xdut.ibuf)[first,last]
  settype time window
  setscale window
  wrdata stress_{$label}.dat tp_ tn_ vdd_ run runb settle settleb gp gn dp dn ms mt mms xs xd xg mts dts dms itail itune bdp bdn bsp bsn btail bleg btailgate ibuf
  destroy all
end

* ENABLE LOW
* The bias, the V2I and the filtered mirror gates stay on, so that release
* takes nanoseconds. The idle current comes from a transient, since a failed
* operating point would silently become one.
alter @ven[pulse] = [ 0 0 0 100p 100p 1 2 ]
alter vtune dc = 0.7
save vdd#branch tp tn
tran 10p 20n 0 10p
let idd = -i(vdd)
let tank = v(tp) - v(tn)
wrdata disabled.dat idd tank
destroy all

* EDGES
* Device voltages over the mode changes, at vtune 0.2 V where the swing is
* largest: en low from 20 to 40 ns, pd high from 80 to 200 ns, and the wake
* that follows until 100 ns after ready rises. The restart at 40 ns is kicked,
* and the one after the wake grows from 1 uA held across the tank. The
* steps follow the truncation error, so this run comes last.
alter vtune dc = 0.2
alter @ven[pulse] = [ $&supply 0 20n 100p 100p 20n 1 ]
alter @vpd[pulse] = [ 0 $&supply 80n 100p 100p 120n 1 ]
alter @ikick2[pulse] = [ 0 10u 40n 10p 10p 0.5n 1 ]
alter ioffset dc = 1u
option reltol=1e-4 trtol=1
save tp tn vdd xdut.xready.ready xdut.run xdut.runb xdut.settle xdut.settleb xdut.xcore.gp xdut.xcore.gn xdut.xcore.dp xdut.xcore.dn xdut.xcore.ms xdut.xcore.mt xdut.xcore.mms xdut.xcore.xs xdut.xcore.xd xdut.xcore.xg xdut.xcore.mts xdut.xcore.dts xdut.xcore.dms xdut.itail xdut.itune xdut.xbuffer.dp xdut.xbuffer.dn xdut.xbuffer.sp xdut.xbuffer.sn xdut.xbuffer.tail xdut.xbuffer.leg xdut.xbuffer.tailgate xdut.ibuf
let half = supply / 2
stop when time > 300n
tran 10p 15u 0 1n
delete all
stop when v(xdut.xready.ready) > $&half
resume
let stop_at = time[length(time) - 1] + 100n
delete all
stop when time > $&stop_at
resume
let tp_ = v(tp)
let tn_ = v(tn)
let vdd_ = v(vdd)
let run = v(xdut.run)
let runb = v(xdut.runb)
let settle = v(xdut.settle)
let settleb = v(xdut.settleb)
let gp = v(xdut.xcore.gp)
let gn = v(xdut.xcore.gn)
let dp = v(xdut.xcore.dp)
let dn = v(xdut.xcore.dn)
let ms = v(xdut.xcore.ms)
let mt = v(xdut.xcore.mt)
let mms = v(xdut.xcore.mms)
let xs = v(xdut.xcore.xs)
let xd = v(xdut.xcore.xd)
let xg = v(xdut.xcore.xg)
let mts = v(xdut.xcore.mts)
let dts = v(xdut.xcore.dts)
let dms = v(xdut.xcore.dms)
let itail = v(xdut.itail)
let itune = v(xdut.itune)
let bdp = v(xdut.xbuffer.dp)
let bdn = v(xdut.xbuffer.dn)
let bsp = v(xdut.xbuffer.sp)
let bsn = v(xdut.xbuffer.sn)
let btail = v(xdut.xbuffer.tail)
let bleg = v(xdut.xbuffer.leg)
let btailgate = v(xdut.xbuffer.tailgate)
let ibuf = v(xdut.ibuf)
let window = time
settype time window
setscale window
wrdata stress_edges.dat tp_ tn_ vdd_ run runb settle settleb gp gn dp dn ms mt mms xs xd xg mts dts dms itail itune bdp bdn bsp bsn btail bleg btailgate ibuf
.endc

.end
