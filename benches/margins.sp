Spalm band ends in real use: a drawn coil's capacitance, a pad and the reference off its value
.include ../spice/spalm.sp
.param ibias=100u

* SUPPLY AND PINS
vdd vdd 0 {vdd}
iref vdd ibias {ibias}
rref vdd ibias 1meg
vpd pdsrc 0 0
rpd pdsrc pd 1k
ven ensrc 0 {vdd}
ren ensrc en 1k
vtune tunesrc 0 0.2
rtune tunesrc vtune 1k
* 15 fF across each coil half and 40 fF from each coil end to vss
xdut vdd 0 ibias en pd vtune outp outn tp tn spalm cturn=15f cground=40f
* 100 ohm differential receiver behind 0.5 pF a side of pad and ESD
rloadp outp 0 50
rloadn outn 0 50
cpadp outp 0 0.5p
cpadn outn 0 0.5p

* each point starts from its operating point with a 1 mA kick across the tank
ikick tn tp dc 0 pulse(0 1m 0.1n 10p 10p 0.5n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save tp tn outp outn

foreach label 02 12
  let vt = $label / 10
  alter vtune dc = $&vt
  tran 2p 30n 0 2p
  let tank = v(tp) - v(tn)
  let out = v(outp) - v(outn)
  wrdata point_{$label}.dat tank out
  destroy all
end
.endc

.end
