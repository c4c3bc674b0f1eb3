.subckt spalm_v2i vdd vss vtune ifold itune

* TRANSCONDUCTOR
* The native at its longest binned length keeps a small current at vtune = 0.2 V, so ifold stays near 1.6 mA.
xmgm ifold vtune nsrc vss sky130_fd_pr__nfet_03v3_nvt w=96 l=0.9 nf=8 ad=27.84 as=27.84 pd=196.6 ps=196.6 $ 8 fingers of the 12 um replica finger, 1.25 mA swing over the tune range
xrdeg1 nsrc vss vss sky130_fd_pr__res_high_po w=4 l=10 $ unit shared with the replica, two in parallel give 460 ohm
xrdeg2 nsrc vss vss sky130_fd_pr__res_high_po w=4 l=10 $ unit shared with the replica

* COMMON-GATE OUTPUT
xpcg itune ncgf ifold ifold sky130_fd_pr__pfet_01v8_lvt w=800 l=0.5 nf=80 ad=232 as=232 pd=1646 ps=1646 $ 0.12 V overdrive at mid-band, saturated above the Miller diode

* COMMON-GATE BIAS
* The level-shift diode has the density of one cascode finger at the top current, so the lvt threshold cancels in the fold voltage.
xrtop vdd ny vss sky130_fd_pr__res_high_po w=1 l=23.1 $ divider puts ny near 0.75 vdd
xrbot ny vss vss sky130_fd_pr__res_high_po w=1 l=84.9 $ divider bottom
xpcgb ncg ncg ny ny sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ level shift, 7 uA
xrcgb ncg vss vss sky130_fd_pr__res_high_po w=1 l=290 $ 95 kohm sets the level-shift current
xrcgf ncg ncgf vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 Mohm filter, the fold node turns cascode gate noise into itune
xccgf vdd ncgf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=10 nf=20 ad=58 as=58 pd=411.6 ps=411.6 $ 16 pF gate capacitor, corner near 4 kHz

.ends spalm_v2i
