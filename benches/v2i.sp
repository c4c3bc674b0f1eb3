v2i: DC transfer and output noise of the tune path with its bias

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
vidd vdd vblock 0
iref vdd ibias 100u
rref vdd ibias 1meg

* BLOCKS
* Power-down low and the fast-settle switches open, as while the oscillation runs.
xbias vblock 0 ibias 0 vdd 0 vdd itail ibuf ifold vbm spalm_bias
xv2i vblock 0 vtune 0 0 vdd ifold itune spalm_v2i

* TUNE INPUT
vtune vtune_src 0 0.7
rtune vtune_src vtune 1k

* MIRROR INPUTS
* itail and ibuf as drawn in spalm_core and spalm_buffer, itune into the input
* of the 1:1.25 Miller tail mirror with its source degeneration
vitail itail itail_d 0
xtail itail_d itail_d ntail 0 sky130_fd_pr__nfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
xrtail1 ntail nt1 0 sky130_fd_pr__res_high_po w=5.73 l=7.8
xrtail2 nt1 nt2 0 sky130_fd_pr__res_high_po w=5.73 l=7.8
xrtail3 nt2 nt3 0 sky130_fd_pr__res_high_po w=5.73 l=7.8
xrtail4 nt3 nt4 0 sky130_fd_pr__res_high_po w=5.73 l=7.8
xrtail5 nt4 0 0 sky130_fd_pr__res_high_po w=5.73 l=7.8
vibuf ibuf ibuf_d 0
xbuf ibuf_d ibuf_d 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
vitune itune itune_d 0
xmiller itune_d itune_d nmiller 0 sky130_fd_pr__nfet_01v8_lvt w=720 l=1 nf=72 ad=208.8 as=208.8 pd=1481.76 ps=1481.76
xrmiller1 nmiller 0 0 sky130_fd_pr__res_high_po w=5.73 l=2.67
xrmiller2 nmiller 0 0 sky130_fd_pr__res_high_po w=5.73 l=2.67
xrmiller3 nmiller 0 0 sky130_fd_pr__res_high_po w=5.73 l=2.67
xrmiller4 nmiller 0 0 sky130_fd_pr__res_high_po w=5.73 l=2.67

* NOISE PROBE
* Idle at DC. As the input of the noise run, it refers the output noise to a
* current into itune.
iprobe 0 itune_d dc 0 ac 1

.control
set num_threads=1
* ifold is read from its source device, so that nothing stands between the blocks
save all @m.xbias.xpfold.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xv2i.xmgm.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xv2i.xmgm.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xbias.xpfold.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xpfold.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xv2i.xpcg.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv2i.xpcg.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc vtune 0.2 1.2 0.01

* TRANSFER
* Index 50 is vtune = 0.7 V. The post script reads transfer.dat. The model
* gives a PMOS vds and vdsat as source less drain, so every margin column is
* vds less vdsat with a positive sign in saturation. The native's is the
* upper device of the stack, whose drain is the fold node.
let itune = i(vitune)
let ifold = abs(@m.xbias.xpfold.msky130_fd_pr__pfet_01v8_lvt[id])
let native_vds = @m.xv2i.xmgm.msky130_fd_pr__nfet_03v3_nvt[vds]
let native_vdsat = @m.xv2i.xmgm.msky130_fd_pr__nfet_03v3_nvt[vdsat]
let fold_vds = @m.xbias.xpfold.msky130_fd_pr__pfet_01v8_lvt[vds]
let fold_vdsat = @m.xbias.xpfold.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let cascode_vds = @m.xv2i.xpcg.msky130_fd_pr__pfet_01v8_lvt[vds]
let cascode_vdsat = @m.xv2i.xpcg.msky130_fd_pr__pfet_01v8_lvt[vdsat]
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata transfer.dat itune ifold native_vds native_vdsat fold_vds fold_vdsat cascode_vds cascode_vdsat

* BIAS AT MID-BAND
let itail_ua = i(vitail)[50]*1e6
let ibuf_ua = i(vibuf)[50]*1e6
let ifold_ua = ifold[50]*1e6
let vbm_v = v(vbm)[50]
let vdd_minus_vbm_v = v(vdd)[50] - vbm_v
let idd_ma = i(vidd)[50]*1e3
print itail_ua ibuf_ua ifold_ua vbm_v vdd_minus_vbm_v idd_ma
destroy all

* OUTPUT NOISE AT MID-BAND
* KLU gives wrong .noise results, so this deck keeps the default sparse solver.
* The bench's resistors and the Miller mirror input are not the tune path's,
* so their share is written apart and taken out by the post script.
alter vtune dc = 0.7
noise v(itune_d) iprobe lin 1 1e6 1e6 1
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
let load_noise = sqrt({onoise.m.xmiller.msky130_fd_pr__nfet_01v8_lvt}^2
+ + onoise_r.xrmiller1.rbody^2 + onoise_r.xrmiller1.rhead^2
+ + onoise_r.xrmiller2.rbody^2 + onoise_r.xrmiller2.rhead^2
+ + onoise_r.xrmiller3.rbody^2 + onoise_r.xrmiller3.rhead^2
+ + onoise_r.xrmiller4.rbody^2 + onoise_r.xrmiller4.rhead^2)
let excluded = sqrt(load_noise^2 + onoise_rtune^2 + onoise_rref^2)/gain
echo "itune_noise $&inoise_spectrum" > noise.txt
echo "excluded_noise $&excluded" >> noise.txt
.endc
.end
