Spalm tune sweep, vtune 0.2 to 1.2 V
.include ../spice/spalm.sp

* SUPPLY AND PINS
vdd vdd 0 {vdd}
iref vdd ibias 100u
rref vdd ibias 1meg
ven ensrc 0 {vdd}
ren ensrc en 1k
vtune tunesrc 0 0.2
rtune tunesrc vtune 1k
xdut vdd 0 ibias en vtune outp outn tp tn spalm
* 100 ohm differential receiver, centre-tapped to ground
rloadp outp 0 50
rloadn outn 0 50

* Small-signal probe of the tank, idle in the transients
iprobe tn tp dc 0 ac 1

* Each point starts from a 0.4 V differential step on the tank, which rings
* into the limit cycle within a few nanoseconds.
.ic v(tp)={vdd+0.2} v(tn)={vdd-0.2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save tp tn outp outn vdd#branch vtune xdut.xcore.gp xdut.xcore.gn xdut.xcore.dp xdut.xcore.dn xdut.xcore.ms

foreach label 02 03 04 05 06 07 08 09 10 11 12
  let vt = $label / 10
  alter vtune dc = $&vt

  * OPERATING POINT
  op
  let xcp_gm = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
  let miller_vth = @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vth]
  let itail = @m.xdut.xcore.xdt.msky130_fd_pr__nfet_01v8[id]
  let itune = @m.xdut.xcore.xdm.msky130_fd_pr__nfet_01v8[id]
  let ibuf = @m.xdut.xbuffer.xdiode.msky130_fd_pr__nfet_01v8[id]
  let ifold = abs(@m.xdut.xbias.xpfold.msky130_fd_pr__pfet_01v8_lvt[id])
  let xcp_tail = @m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[id]
  let miller_tail = @m.xdut.xcore.xmm.msky130_fd_pr__nfet_01v8[id]
  let buffer_tail = @m.xdut.xbuffer.xtail.msky130_fd_pr__nfet_01v8[id]
  set name = op_{$label}.txt
  echo "vtune $&vt" > $name
  echo "xcp_gm $&xcp_gm" >> $name
  echo "miller_vth $&miller_vth" >> $name
  echo "itail $&itail" >> $name
  echo "itune $&itune" >> $name
  echo "ibuf $&ibuf" >> $name
  echo "ifold $&ifold" >> $name
  echo "xcp_tail $&xcp_tail" >> $name
  echo "miller_tail $&miller_tail" >> $name
  echo "buffer_tail $&buffer_tail" >> $name
  destroy all

  * SMALL SIGNAL AT THE BAND ENDS
  if $label = 2 or $label = 12
    ac lin 401 1.5g 4.5g
    let zdiff = v(tp) - v(tn)
    let yre = real(1 / zdiff)
    let yim = imag(1 / zdiff)
    wrdata ac_{$label}.dat yre yim
    destroy all
  end

  * LIMIT CYCLE
  tran 2p 30n 0 2p
  let tank = v(tp) - v(tn)
  let out = v(outp) - v(outn)
  let idd = -i(vdd)
  let gp = v(xdut.xcore.gp)
  let gn = v(xdut.xcore.gn)
  let dp = v(xdut.xcore.dp)
  let dn = v(xdut.xcore.dn)
  let ms = v(xdut.xcore.ms)
  wrdata tune_{$label}.dat tank out idd gp gn dp dn ms
  destroy all
end
.endc

.end
