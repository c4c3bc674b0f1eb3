.subckt spalm_bias vdd vss ibias itail ibuf ifold vbm

* REFERENCE
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.00 V at 100 uA with almost no drift over the corners, also the replica gate

* TAIL AND BUFFER REFERENCES
xmturn nturn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy into the turn-around
xpturn nturn nturn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3 $ lvt and wide so xmturn keeps its headroom at slow_cold
xrtf nturn ntf vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 500 kohm filter, the tails downstream multiply this current by about 30
xctf vdd ntf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ 6.7 pF gate capacitor, corner near 40 kHz
xptail itail ntf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3 $ 1:1, 100 uA
xpbuf ibuf ntf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3 $ 1:1, 100 uA

* MILLER GATE BIAS
* vbm sits one Miller gate-source drop above the Miller tail's headroom: a
* replica of the Miller device at its peak current density, lifted by 0.35 V.
* A supply divider cannot follow the NMOS threshold, which starved the tail
* at slow_cold.
xpvbm nvbr ntf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ 1:2 copy, 50 uA
xrvbm nvbr nvx vss sky130_fd_pr__res_high_po w=1 l=20.4 $ 7 kohm, 0.35 V for the tail mirror and its switch
xmvbm nvx nvx vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ 21 uA/um, the Miller pair's density at 4.2 mA
xrvf nvbr vbm vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm filter, vbm carries no DC current
xcv1 vbm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF to vss, corner near 16 kHz
xcv2 vbm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF to vss

* FOLD CURRENT REPLICA
* A scaled copy of the degenerated native, biased at the reference voltage, sets ifold so that ifold tracks the resistor corner.
xmrep nrd ibias nrs vss sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one finger of the transconductor
xrrep1 nrs nr1 vss sky130_fd_pr__res_high_po w=4 l=10 $ four units in series, 8 times the degeneration
xrrep2 nr1 nr2 vss sky130_fd_pr__res_high_po w=4 l=10 $ degeneration unit
xrrep3 nr2 nr3 vss sky130_fd_pr__res_high_po w=4 l=10 $ degeneration unit
xrrep4 nr3 vss vss sky130_fd_pr__res_high_po w=4 l=10 $ degeneration unit
xrps vdd nps vss sky130_fd_pr__res_high_po w=2 l=7.7 $ 1.45 kohm, 0.24 V, ten times the ifold degeneration with a 1.5% trim
xprep nrd npg nps vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3 $ 4 of the 40 ifold fingers
* The replica drain sits one weak-inversion lvt drop above the mirror gate, so the native replica stays saturated while the mirror gate is at the plain diode voltage.
xpshift npg npg nrd nrd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 8 uA
xmshift npg ibias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 1:10 copy, 8 uA through the level shift
xrff npg npf vss sky130_fd_pr__res_high_po w=0.35 l=3000 $ 3 Mohm filter, ifold multiplies this gate by 10
xcff vdd npf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=4 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 34 pF gate capacitor, corner near 1.3 kHz with the ifold gate
xrfs vdd nfs vss sky130_fd_pr__res_high_po w=20 l=7.5 $ 143 ohm, 0.23 V, halves the gate-noise gain of the output device
xpfold ifold npf nfs vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=2 nf=40 ad=232 as=232 pd=1623 ps=1623 $ 1.6 mA at 0.38 V overdrive, long for flicker

.ends spalm_bias
