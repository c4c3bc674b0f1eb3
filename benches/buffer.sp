buffer: spalm_buffer into 100 ohm, driven by sines on the tank nodes

* Swing and frequency of each case: slow_cold band top, mid-band, fast_hot band bottom
.param vpka=0.25 fa=2.72e9
.param vpkb=0.40 fb=2.50e9
.param vpkc=0.55 fc=2.30e9
.csparam fa={fa} fb={fb} fc={fc}

* ONE CASE
.subckt case vdd vref srcp tp tn outp outn vpk=0.4 freq=2.5e9 enable=1
vsrcp srcp 0 dc {vdd} sin({vdd} {vpk} {freq}) ac 1
vsrcn srcn 0 dc {vdd} sin({vdd} {-vpk} {freq}) ac 1 180
rsrcp srcp tp 50
rsrcn srcn tn 50

iref vref ibuf 100u
rref vref ibuf 1meg
ven enable 0 {enable * vdd}
ren enable en 1k

xdut vdd 0 tp tn en outp outn ibuf spalm_buffer

rload outp outn 100
* bottom plates of the coupling capacitors, 2 x 35 um x 35 um of metal3 a side
cplatep outp 0 45f
cplaten outn 0 45f
* DC path for the AC-coupled outputs, which the load alone leaves floating
rdcp outp 0 1meg
rdcn outn 0 1meg
.ends case

vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vddoff vddoff 0 {vdd}
vref vref 0 {vdd}
xa vdda vref srcpa tpa tna outpa outna case vpk={vpka} freq={fa}
xb vddb vref srcpb tpb tnb outpb outnb case vpk={vpkb} freq={fb}
xc vddc vref srcpc tpc tnc outpc outnc case vpk={vpkc} freq={fc}
xoff vddoff vref srcpoff tpoff tnoff outpoff outnoff case vpk=0 enable=0

.control
set num_threads=1

* SMALL-SIGNAL INPUT
ac lin 1 2.5e9 2.5e9
let yin = (v(srcpb) - v(tpb)) / 50 / v(tpb)
let cin_ff = real(1e15 * imag(yin) / (2 * pi * frequency))
let rin_ohm = real(1 / real(yin))
print cin_ff rin_ohm

* SWING
tran 1p 10n
let diff_a = v(outpa) - v(outna)
let diff_b = v(outpb) - v(outnb)
let diff_c = v(outpc) - v(outnc)
meas tran vmax_a max diff_a from=5n to=10n > /dev/null
meas tran vmin_a min diff_a from=5n to=10n > /dev/null
meas tran vmax_b max diff_b from=5n to=10n > /dev/null
meas tran vmin_b min diff_b from=5n to=10n > /dev/null
meas tran vmax_c max diff_c from=5n to=10n > /dev/null
meas tran vmin_c min diff_c from=5n to=10n > /dev/null
meas tran iavg_b avg i(vddb) from=5n to=10n > /dev/null
let vout_mv_a = 500 * (vmax_a - vmin_a)
let vout_mv_b = 500 * (vmax_b - vmin_b)
let vout_mv_c = 500 * (vmax_c - vmin_c)
let idd_ma = -1000 * iavg_b
print vout_mv_a vout_mv_b vout_mv_c idd_ma

* DISABLED
* The mirror gate must hold its voltage with en low, so that release only closes the switch.
meas tran gate_on avg v(xb.ibuf) from=5n to=10n > /dev/null
meas tran gate_off avg v(xoff.ibuf) from=5n to=10n > /dev/null
let mirror_on_mv = 1000 * gate_on
let mirror_off_mv = 1000 * gate_off
print mirror_on_mv mirror_off_mv

* LARGE-SIGNAL INPUT
* Project gate voltage and current on the drive frequency over whole cycles,
* because the pair switches and the tank sees its fundamental admittance.
foreach case a b c
  let f = f$case
  let w = 2 * pi * f
  let start = 10n - floor(5n * f) / f
  let gate = v(tp$case) - v(vdd$case)
  let cur = (v(srcp$case) - v(tp$case)) / 50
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
end
.endc
.end
