buffer: spalm_buffer into 100 ohm, driven by the tank's swing on its input pair

* Each case is the whole IP's tank at one corner and reference: a at the
* slow_cold band top, b at tt mid-band, c at the fast_hot band bottom, with
* the reference at 100, 90 and 80 uA. vpk is half the peak differential
* swing, and vcm the tank's common-mode ripple at twice the frequency, which
* dips at the differential peaks. Without the ripple the buffer gives about a
* sixth more than it does on the tank.
.param vpka=0.34 vcma=0.10 fa=3.01e9
.param vpkb=0.42 vcmb=0.13 fb=2.45e9
.param vpkc=0.55 vcmc=0.10 fc=2.32e9
.param vpka90=0.31 vcma90=0.09 fa90=3.07e9
.param vpkb90=0.38 vcmb90=0.12 fb90=2.44e9
.param vpkc90=0.51 vcmc90=0.12 fc90=2.32e9
.param vpka80=0.28 vcma80=0.07 fa80=3.16e9
.param vpkb80=0.34 vcmb80=0.11 fb80=2.42e9
.param vpkc80=0.47 vcmc80=0.12 fc80=2.33e9
.csparam fa={fa} fb={fb} fc={fc}

* ONE SWING CASE
* ibuf is the buffer's copy of the reference, and cpad the pad and ESD load on
* each output. The fast-settle switches are open, as while running.
.subckt case vdd tp tn outp outn vpk=0.4 vcm=0 freq=2.5e9 ibuf=100u cpad=0
vcm cm 0 dc {vdd} sin({vdd} {vcm} {2 * freq} 0 0 90)
vsrcp srcp cm dc 0 sin(0 {vpk} {freq}) ac 1
vsrcn srcn cm dc 0 sin(0 {-vpk} {freq}) ac 1 180
rsrcp srcp tp 50
rsrcn srcn tn 50

iref vdd ibuf {ibuf}
ven en 0 {vdd}
vsettle settle 0 0
vsettleb settleb 0 {vdd}

xdut vdd 0 tp tn en settle settleb outp outn ibuf spalm_buffer

rload outp outn 100
* coupling bottom plates and the route to the pads, as in the IP's wiring estimate
cplatep outp 0 135f
cplaten outn 0 135f
cpadp outp 0 {cpad}
cpadn outn 0 {cpad}
* DC path for the AC-coupled outputs, which the load alone leaves floating
rdcp outp 0 1meg
rdcn outn 0 1meg
.ends case

* STANDBY AND RELEASE
* ibuf steps on from vss with the switches closed, as after power-down, en
* rises 1.8 us later and the switches open 300 ns after that, as the IP's hold
* does.
.subckt wake vdd ton=100n ten=1.9u topen=2.2u
iref vdd ibuf pwl(0 0 {ton} 0 {ton + 1n} 100u)
ven en 0 pwl(0 0 {ten} 0 {ten + 200p} {vdd})
vsettle settle 0 pwl(0 {vdd} {topen} {vdd} {topen + 200p} 0)
vsettleb settleb 0 pwl(0 0 {topen} 0 {topen + 200p} {vdd})
xdut vdd 0 vdd vdd en settle settleb outp outn ibuf spalm_buffer
rload outp outn 100
rdcp outp 0 1meg
rdcn outn 0 1meg
.ends wake

* POWER-DOWN
* ibuf held at vss, en low and the switches closed
.subckt down vdd
vibuf ibuf 0 0
ven en 0 0
vsettle settle 0 {vdd}
vsettleb settleb 0 0
xdut vdd 0 vdd vdd en settle settleb outp outn ibuf spalm_buffer
rload outp outn 100
rdcp outp 0 1meg
rdcn outn 0 1meg
.ends down

* supplies of the cases whose current is read
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vdddown vdddown 0 {vdd}

* 100 uA reference, without and with the pad
xa vdd tpa tna outpa outna case vpk={vpka} vcm={vcma} freq={fa}
xb vddb tpb tnb outpb outnb case vpk={vpkb} vcm={vcmb} freq={fb}
xc vdd tpc tnc outpc outnc case vpk={vpkc} vcm={vcmc} freq={fc}
xapad vdd tpapad tnapad outpapad outnapad case vpk={vpka} vcm={vcma} freq={fa} cpad=0.5p
xbpad vdd tpbpad tnbpad outpbpad outnbpad case vpk={vpkb} vcm={vcmb} freq={fb} cpad=0.5p
xcpad vdd tpcpad tncpad outpcpad outncpad case vpk={vpkc} vcm={vcmc} freq={fc} cpad=0.5p

* 90 uA reference
xa90 vdd tpa90 tna90 outpa90 outna90 case vpk={vpka90} vcm={vcma90} freq={fa90} ibuf=90u
xb90 vdd tpb90 tnb90 outpb90 outnb90 case vpk={vpkb90} vcm={vcmb90} freq={fb90} ibuf=90u
xc90 vdd tpc90 tnc90 outpc90 outnc90 case vpk={vpkc90} vcm={vcmc90} freq={fc90} ibuf=90u
xa90pad vdd tpa90pad tna90pad outpa90pad outna90pad case vpk={vpka90} vcm={vcma90} freq={fa90} ibuf=90u cpad=0.5p
xb90pad vdd tpb90pad tnb90pad outpb90pad outnb90pad case vpk={vpkb90} vcm={vcmb90} freq={fb90} ibuf=90u cpad=0.5p
xc90pad vdd tpc90pad tnc90pad outpc90pad outnc90pad case vpk={vpkc90} vcm={vcmc90} freq={fc90} ibuf=90u cpad=0.5p

* 80 uA reference
xa80 vdd tpa80 tna80 outpa80 outna80 case vpk={vpka80} vcm={vcma80} freq={fa80} ibuf=80u
xb80 vdd tpb80 tnb80 outpb80 outnb80 case vpk={vpkb80} vcm={vcmb80} freq={fb80} ibuf=80u
xc80 vdd tpc80 tnc80 outpc80 outnc80 case vpk={vpkc80} vcm={vcmc80} freq={fc80} ibuf=80u
xa80pad vdd tpa80pad tna80pad outpa80pad outna80pad case vpk={vpka80} vcm={vcma80} freq={fa80} ibuf=80u cpad=0.5p
xb80pad vdd tpb80pad tnb80pad outpb80pad outnb80pad case vpk={vpkb80} vcm={vcmb80} freq={fb80} ibuf=80u cpad=0.5p
xc80pad vdd tpc80pad tnc80pad outpc80pad outnc80pad case vpk={vpkc80} vcm={vcmc80} freq={fc80} ibuf=80u cpad=0.5p

xwake vdd wake
xdown vdddown down

.control
set num_threads=1
let supply = @vdd[dc]

* SMALL-SIGNAL INPUT
ac lin 1 2.5e9 2.5e9
let yin = (v(xb.srcp) - v(tpb)) / 50 / v(tpb)
let cin_ff = real(1e15 * imag(yin) / (2 * pi * frequency))
let rin_ohm = real(1 / real(yin))
print cin_ff rin_ohm
destroy all

* SWING
* Each measurement is dropped after use, so that a failed one cannot leave
* the previous case's value behind.
tran 1p 10n
foreach case a b c apad bpad cpad a90 b90 c90 a90pad b90pad c90pad a80 b80 c80 a80pad b80pad c80pad
  let diff = v(outp$case) - v(outn$case)
  meas tran vmax max diff from=5n to=10n > /dev/null
  meas tran vmin min diff from=5n to=10n > /dev/null
  let vout_mv_$case = 500 * (vmax - vmin)
  print vout_mv_$case
  unlet vmax vmin
end
meas tran iavg_b avg i(vddb) from=5n to=10n > /dev/null
let idd_ma = -1000 * iavg_b
meas tran gate_on avg v(xb.xdut.tailgate) from=5n to=10n > /dev/null
let mirror_on_mv = 1000 * gate_on
print idd_ma mirror_on_mv

* LARGE-SIGNAL INPUT
* Project gate voltage and current on the drive frequency over whole cycles,
* because the pair switches and the tank sees its fundamental admittance.
foreach case a b c
  let f = f$case
  let w = 2 * pi * f
  let start = 10n - floor(5n * f) / f
  let gate = v(tp$case) - v(x{$case}.cm)
  let cur = (v(x{$case}.srcp) - v(tp$case)) / 50
  let gate_cos = gate * cos(w * time)
  let gate_sin = gate * sin(w * time)
  let cur_cos = cur * cos(w * time)
  let cur_sin = cur * sin(w * time)
  meas tran vc integ gate_cos from=$&start to=10n > /dev/null
  meas tran vs integ gate_sin from=$&start to=10n > /dev/null
  meas tran ic integ cur_cos from=$&start to=10n > /dev/null
  meas tran is integ cur_sin from=$&start to=10n > /dev/null
  let yfund = (ic - j(is)) / (vc - j(vs))
  let cin_tran_ff_$case = 1e15 * imag(yfund) / w
  let rin_tran_ohm_$case = 1 / real(yfund)
  print cin_tran_ff_$case rin_tran_ohm_$case
  unlet vc vs ic is
end
destroy all

* SETTLING, RELEASE AND POWER-DOWN
* The swing cases are stilled so that the time step can grow.
foreach case a b c apad bpad cpad a90 b90 c90 a90pad b90pad c90pad a80 b80 c80 a80pad b80pad c80pad
  alter @v.x{$case}.vcm[sin] = [ $&supply 0 1e9 ]
  alter @v.x{$case}.vsrcp[sin] = [ 0 0 1e9 ]
  alter @v.x{$case}.vsrcn[sin] = [ 0 0 1e9 ]
end
tran 1n 2.6u 0 1n
let gate = v(xwake.xdut.tailgate)
meas tran standby find gate at=1.89u > /dev/null
let mirror_off_mv = 1000 * standby
print mirror_off_mv

* from ibuf on to within 0.05% of the standby voltage
let near = standby * (1 - 5e-4)
meas tran t_near when gate=near cross=last > /dev/null
let settle_ns = 1e9 * (t_near - 100n)

* en rising moves the gate through the tail's gate-drain capacitance
meas tran gate_high max gate from=1.9u to=2.2u > /dev/null
meas tran gate_low min gate from=1.9u to=2.2u > /dev/null
meas tran gate_open find gate at=2.199u > /dev/null
let release_kick_pct = 100 * max(abs(gate_high - standby), abs(gate_low - standby)) / standby
let release_left_pct = 100 * (gate_open - standby) / standby

* step at opening, 50 ns after the edge
meas tran gate_after find gate at=2.25u > /dev/null
let opening_step_pct = 100 * (gate_after - gate_open) / standby
print settle_ns release_kick_pct release_left_pct opening_step_pct

meas tran idown avg i(vdddown) from=2u to=2.6u > /dev/null
let idd_down_na = -1e9 * idown
print idd_down_na
.endc
.end
