Spalm tune-path noise referred to vtune at 1 MHz, mid-band
.include ../spice/spalm.sp

* SUPPLY AND PINS
vdd vdd 0 {vdd}
iref vdd ibias 100u
rref vdd ibias 1meg
ven ensrc 0 {vdd}
ren ensrc en 1k
vtune vtune_src 0 dc 0.7 ac 1
rtune vtune_src vtune 1k
xdut vdd 0 ibias en vtune outp outn tp tn spalm
rloadp outp 0 50
rloadn outn 0 50

* The output is the Miller tail mirror gate (itune at the core), which the
* Miller tail copies, so inoise is the tune path's noise at vtune.

.control
* KLU gives wrong .noise results, so this deck keeps the default sparse solver.
set num_threads=1

* TRANSCONDUCTANCE AT MID-BAND
save @m.xdut.xcore.xdm.msky130_fd_pr__nfet_01v8[id]
dc vtune 0.69 0.71 0.01
let itune = @m.xdut.xcore.xdm.msky130_fd_pr__nfet_01v8[id]
let tune_gm_ms = (itune[0] - itune[2])/0.02*1e3
print tune_gm_ms
save all
op

* TUNE PATH
noise v(xdut.itune) vtune lin 1 1e6 1e6 1
noise v(xdut.vbm) vtune lin 1 1e6 1e6 1
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
let bench = sqrt(onoise_rtune^2 + onoise_rref^2)/gain
let diode = {onoise.m.xdut.xcore.xdm.msky130_fd_pr__nfet_01v8}/gain
let diode_flicker = {onoise.m.xdut.xcore.xdm.msky130_fd_pr__nfet_01v8.1overf}/gain
let tune_noise_nv = inoise_spectrum*1e9
let tune_bench_r_nv = bench*1e9
let tune_noise_ip_nv = sqrt(inoise_spectrum^2 - bench^2)*1e9
let tune_diode_nv = diode*1e9
let tune_diode_flicker_nv = diode_flicker*1e9
let tune_noise_v2i_bias_nv = sqrt(inoise_spectrum^2 - bench^2 - diode^2)*1e9
print tune_noise_nv tune_bench_r_nv tune_noise_ip_nv tune_diode_nv tune_diode_flicker_nv tune_noise_v2i_bias_nv

* LARGEST CONTRIBUTIONS
let n_fold_device_nv = {onoise.m.xdut.xbias.xpfold.msky130_fd_pr__pfet_01v8_lvt}/gain*1e9
let n_fold_degeneration_nv = sqrt({onoise_r.xdut.xbias.xrfs.rbody}^2 + {onoise_r.xdut.xbias.xrfs.rhead}^2)/gain*1e9
let n_native_nv = {onoise.m.xdut.xv2i.xmgm.msky130_fd_pr__nfet_03v3_nvt}/gain*1e9
let n_native_flicker_nv = {onoise.m.xdut.xv2i.xmgm.msky130_fd_pr__nfet_03v3_nvt.1overf}/gain*1e9
let n_degeneration_nv = sqrt({onoise_r.xdut.xv2i.xrdeg1.rbody}^2 + {onoise_r.xdut.xv2i.xrdeg1.rhead}^2 + {onoise_r.xdut.xv2i.xrdeg2.rbody}^2 + {onoise_r.xdut.xv2i.xrdeg2.rhead}^2)/gain*1e9
let n_fold_filter_nv = sqrt({onoise_r.xdut.xbias.xrff.rbody}^2 + {onoise_r.xdut.xbias.xrff.rhead}^2)/gain*1e9
let n_cascode_filter_nv = sqrt({onoise_r.xdut.xv2i.xrcgf.rbody}^2 + {onoise_r.xdut.xv2i.xrcgf.rhead}^2)/gain*1e9
let n_cascode_nv = {onoise.m.xdut.xv2i.xpcg.msky130_fd_pr__pfet_01v8_lvt}/gain*1e9
let n_reference_nv = {onoise.m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8}/gain*1e9
print n_fold_device_nv n_fold_degeneration_nv n_native_nv n_native_flicker_nv n_degeneration_nv n_fold_filter_nv n_cascode_filter_nv n_cascode_nv n_reference_nv

* MILLER GATE BIAS
setplot noise2
let vbm_noise_nv = onoise_spectrum*1e9
let vbm_noise_ip_nv = sqrt(onoise_spectrum^2 - onoise_rref^2)*1e9
let vbm_filter_nv = {onoise_r.xdut.xbias.xrvf.rbody}*1e9
print vbm_noise_nv vbm_noise_ip_nv vbm_filter_nv
.endc
.end
