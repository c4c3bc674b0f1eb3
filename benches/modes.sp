Spalm supply current in power-down and standby
.include ../spice/spalm.sp

* SUPPLY AND PINS
* The reference hangs on the bench's vdd, so vip reads the IP's own current.
vdd vdd 0 {vdd}
vip vdd vddip 0
iref vdd ibias 100u
rref vdd ibias 1meg
vpd pdsrc 0 {vdd}
rpd pdsrc pd 1k
ven ensrc 0 {vdd}
ren ensrc en 1k
vtune tunesrc 0 0.2
rtune tunesrc vtune 1k
xdut vddip 0 ibias en pd vtune outp outn tp tn spalm
* 100 ohm differential receiver, centre-tapped to ground
rloadp outp 0 50
rloadn outn 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save vip#branch tp tn
let supply = @vdd[dc]

* POWER-DOWN
* Each case runs 20 us from its operating point, because a failed operating
* point would silently start from a transient.
foreach enable 0 1
  foreach label 02 12
    let vt = $label / 10
    let ve = $enable * supply
    alter vtune dc = $&vt
    alter ven dc = $&ve
    tran 10n 20u 0 1u
    let idd = i(vip)
    let tank = v(tp) - v(tn)
    wrdata down_en{$enable}_{$label}.dat idd tank
    destroy all
  end
end

* STANDBY
alter vpd dc = 0
alter ven dc = 0
alter vtune dc = 0.7
tran 10p 1u 0 10n
let idd = i(vip)
let tank = v(tp) - v(tn)
wrdata standby.dat idd tank
.endc

.end
