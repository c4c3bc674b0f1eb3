v2i: DC transfer of the tune path with its bias

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
vidd vdd vblock 0
iref vdd ibias 100u
rref vdd ibias 1meg

* BLOCKS
xbias vblock 0 ibias itail ibuf ifold vbm spalm_bias
xv2i vblock 0 vtune ifold itune spalm_v2i

* TUNE INPUT
vtune vtune_src 0 0.7
rtune vtune_src vtune 1k

* MIRROR INPUTS, as drawn in spalm_core and spalm_buffer
vitail itail itail_d 0
xtail itail_d itail_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibuf ibuf ibuf_d 0
xbuf ibuf_d ibuf_d 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
vitune itune itune_d 0
xmiller itune_d itune_d 0 0 sky130_fd_pr__nfet_01v8 w=240 l=2 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92

.control
set num_threads=1
* ifold is read from its source device, so that nothing stands between the blocks
save all @m.xbias.xpfold.msky130_fd_pr__pfet_01v8_lvt[id]
dc vtune 0.2 1.2 0.01

* TRANSFER
* Index 50 is vtune = 0.7 V. The post script reads transfer.dat.
let itune = i(vitune)
let ifold = abs(@m.xbias.xpfold.msky130_fd_pr__pfet_01v8_lvt[id])
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata transfer.dat itune ifold

* BIAS AT MID-BAND
let itail_ua = i(vitail)[50]*1e6
let ibuf_ua = i(vibuf)[50]*1e6
let ifold_ua = ifold[50]*1e6
let vbm_v = v(vbm)[50]
let vdd_minus_vbm_v = v(vdd)[50] - vbm_v
let idd_ma = i(vidd)[50]*1e3
print itail_ua ibuf_ua ifold_ua vbm_v vdd_minus_vbm_v idd_ma
.endc
.end
