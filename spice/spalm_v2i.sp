.subckt spalm_v2i vdd vss vtune pd settle settleb ifold itune

* TRANSCONDUCTOR
* Two natives in series act as one device 1.8 um long, past the longest binned
* length, for lower flicker noise. The lower one runs in triode.
xmgm ifold vtune nmid vss sky130_fd_pr__nfet_03v3_nvt w=384 l=0.9 nf=32 ad=111.36 as=111.36 pd=786.56 ps=786.56 $ 16 times the replica pair, 2.5 mA swing over the tune range
xmgm2 nmid vtune nsrc vss sky130_fd_pr__nfet_03v3_nvt w=384 l=0.9 nf=32 ad=111.36 as=111.36 pd=786.56 ps=786.56 $ lower half of the stack
xrdeg1 nsrc vss vss sky130_fd_pr__res_high_po w=4 l=11 $ unit shared with the replica, four in parallel give 250 ohm
xrdeg2 nsrc vss vss sky130_fd_pr__res_high_po w=4 l=11 $ unit shared with the replica
xrdeg3 nsrc vss vss sky130_fd_pr__res_high_po w=4 l=11 $ unit shared with the replica
xrdeg4 nsrc vss vss sky130_fd_pr__res_high_po w=4 l=11 $ unit shared with the replica
* The capacitors put a zero near 70 MHz into the transconductance. Its lead
* cancels most of the delay of the core's Miller tail mirror, whose pole falls
* to about 60 MHz at the top of the tune range, and it grows with the native
* current as that pole slows. 34 um sides keep each MIM within 40 um.
xcdeg1 nsrc vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ four give 9.3 pF
xcdeg2 nsrc vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xcdeg3 nsrc vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xcdeg4 nsrc vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* COMMON-GATE OUTPUT
xpcg itune ncg ifold ifold sky130_fd_pr__pfet_01v8_lvt w=1600 l=0.5 nf=160 ad=464 as=464 pd=3292.8 ps=3292.8 $ saturated above the Miller diode at 2.8 mA; narrower adds fold-node delay at 2.8 mA, wider adds gate and itune capacitance

* FOLD-NODE BIAS
* The fold node sits one level shift above ny, the larger of two follower
* outputs. Near the top of the tune range a native follower of vtune sets it,
* so the fold node tracks the point where the transconductor leaves
* saturation (vtune less the native threshold). Below that a native follower
* of a filtered NMOS diode holds it up for the common-gate device at full itune.
* The vtune path has no filter, and its level shift runs at 100 uA to put the
* common-gate gate's pole near 80 to 100 MHz. The tenth of the tuning gain
* that the fold node carries at the top then stays flat to 2 MHz.
xpdfol nsup pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ the only cut of the native followers, which conduct with their gates at vss; 30 mV at 200 uA
xmtop nsup vtune ny vss sky130_fd_pr__nfet_03v3_nvt w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ short, so the fold node sits about 0.1 V above the stack's saturation edge at vtune = 1.2 V; wider takes over lower and moves the fold node at 1.1 V
xmfloor nsup nflf ny vss sky130_fd_pr__nfet_03v3_nvt w=96 l=0.9 nf=8 ad=27.84 as=27.84 pd=196.64 ps=196.64 $ floor follower, wide for 100 uA
xrfl nsup nfl vss sky130_fd_pr__res_high_po w=1 l=100 $ 33 kohm, about 17 uA into the floor diode
xmfl nfl nfl vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ floor diode, 1.25 V at tt
xrflf nfl nflf vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm floor filter, the diode's noise reaches itune through the fold node
xsflfn nfl settle nflf vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ charges the floor from vss after power-down
xsflfp nfl settleb nflf vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ near its 1.2 V operating point
xcflf vss nflf vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 3.4 pF gate capacitor to vss, where the diode voltage starts, corner near 50 kHz
xpcgb ncg ncg ny ny sky130_fd_pr__pfet_01v8_lvt w=256 l=0.5 nf=16 ad=74.24 as=74.24 pd=521.28 ps=521.28 $ level shift, cancels the lvt threshold of the common-gate device at its density
xrcgb ncg vss vss sky130_fd_pr__res_high_po w=1 l=18 $ 6 kohm, 100 uA at tt

* POWER-DOWN
xditune itune pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Miller mirror gate to vss

.ends spalm_v2i
