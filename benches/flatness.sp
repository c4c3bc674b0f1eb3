Spalm tune path, tuning gain from vtune to the Miller tail current against frequency
.include ../spice/spalm.sp

* SUPPLY, REFERENCE AND CONTROLS
* pd low and en high, so spalm_ready holds the fast-settle switches open, as
* while the oscillation runs.
vdd vdd 0 {vdd}
iref vdd ibias 100u
rref vdd ibias 1meg
vpd pdsrc 0 0
rpd pdsrc pd 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

* TUNE INPUT
vtune tunesrc 0 dc 0.7 ac 1
rtune tunesrc vtune 1k

* BLOCKS
xready vdd 0 pd en pdi pdb run runb settle settleb spalm_ready
xreadyw 0 pdi pdb run runb settle settleb spalm_ready_wires
xbias vdd 0 ibias pdi pdb settle settleb itail ibuf ifold vbm spalm_bias
xv2i vdd 0 vtune pdi settle settleb ifold itune spalm_v2i
xv2iw 0 vtune ifold spalm_v2i_wires
xcore vdd 0 tp tn lp ln lc run runb settle vbm itail itune spalm_core
xroutes 0 tp tn lp ln spalm_routes

* COILS
* The Miller tail current reaches the Miller coil's centre tap through the
* core's own tap resistors from vdd, and is read by the 0 V source there.
xtank tp tn vdd 0 spalm_coil l=8.75n q=10
vmiller lc lctap 0
xmiller lp ln lctap 0 spalm_coil l=9n q=10

* BUFFER MIRROR INPUT, as drawn in spalm_buffer
xbufin ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

.control
set num_threads=1
let tune_flatness_pct = 0

foreach label 02 07 11 12
  let vt = $label / 10
  alter vtune dc = $&vt

  * The 0.1 Hz point stands for DC, and the row is judged from 100 Hz to 2 MHz.
  * The gain is taken from the vtune pin, so the bench's 1 kohm source into the
  * pin's capacitance (about 0.9% at 2 MHz) stays out of it.
  ac dec 20 0.1 1g
  let gain = i(vmiller) / v(vtune)
  let gain_dc = gain[0]
  let error_pct = 100 * mag(gain - gain_dc) / mag(gain_dc)
  let relative = mag(gain) / mag(gain_dc)
  meas ac flat max error_pct from=100 to=2e6 > /dev/null
  meas ac f3db when relative=0.70710678 fall=1 > /dev/null
  let tune_flatness_pct_$label = flat
  let f3db_mhz_$label = f3db / 1e6
  let gain_ua_per_v_$label = 1e6 * real(gain_dc)
  print tune_flatness_pct_$label f3db_mhz_$label gain_ua_per_v_$label
  if flat > const.tune_flatness_pct
    let const.tune_flatness_pct = flat
  end
  destroy all
end

print tune_flatness_pct
.endc

.end
