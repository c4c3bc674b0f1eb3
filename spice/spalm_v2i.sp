.subckt spalm_v2i vdd vss vtune ifold itune

* TRANSCONDUCTOR
* Two natives in series act as one device 1.8 um long, past the longest binned
* length, for lower flicker noise. The lower one runs in triode.
xmgm ifold vtune nmid vss sky130_fd_pr__nfet_03v3_nvt w=384 l=0.9 nf=32 ad=111.36 as=111.36 pd=786.56 ps=786.56 $ 16 times the replica pair, 2.5 mA swing over the tune range
xmgm2 nmid vtune nsrc vss sky130_fd_pr__nfet_03v3_nvt w=384 l=0.9 nf=32 ad=111.36 as=111.36 pd=786.56 ps=786.56 $ lower half of the stack
xrdeg1 nsrc vss vss sky130_fd_pr__res_high_po w=4 l=11 $ unit shared with the replica, four in parallel give 250 ohm
xrdeg2 nsrc vss vss sky130_fd_pr__res_high_po w=4 l=11 $ unit shared with the replica
xrdeg3 nsrc vss vss sky130_fd_pr__res_high_po w=4 l=11 $ unit shared with the replica
xrdeg4 nsrc vss vss sky130_fd_pr__res_high_po w=4 l=11 $ unit shared with the replica

* COMMON-GATE OUTPUT
xpcg itune ncgf ifold ifold sky130_fd_pr__pfet_01v8_lvt w=3200 l=0.5 nf=320 ad=928 as=928 pd=6585.6 ps=6585.6 $ wide, so the fold node moves little with itune and the device stays saturated above the Miller diode at 2.8 mA

* FOLD-NODE BIAS
* The fold node sits one level shift above ny, the larger of two follower
* outputs. Near the top of the tune range a native follower of vtune sets it,
* so the fold node tracks the point where the transconductor leaves
* saturation (vtune less the native threshold). Below that a native follower
* of an NMOS diode holds it up for the common-gate device at full itune.
xmtop vdd vtune ny vss sky130_fd_pr__nfet_03v3_nvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ short, so its lower threshold puts the fold node about 0.1 V above the stack's saturation edge at vtune = 1.2 V
xmfloor vdd nfl ny vss sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ floor follower
xrfl vdd nfl vss sky130_fd_pr__res_high_po w=1 l=100 $ 33 kohm, about 17 uA into the floor diode
xmfl nfl nfl vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ floor diode, 1.25 V at tt
xrny ny vss vss sky130_fd_pr__res_high_po w=1 l=300 $ 98 kohm follower load
xpcgb ncg ncg ny ny sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ level shift, cancels the lvt threshold of the common-gate device
xrcgb ncg vss vss sky130_fd_pr__res_high_po w=1 l=300 $ 98 kohm sets the level-shift current near 6 uA
xrcgf ncg ncgf vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 1.9 Mohm filter, the fold node turns bias noise into itune
xccgf vdd ncgf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=10 nf=20 ad=58 as=58 pd=411.6 ps=411.6 $ 16 pF gate capacitor, corner near 5 kHz

.ends spalm_v2i
