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
* A scaled copy of the degenerated native stack, biased at the reference voltage, sets ifold so that ifold tracks the native and resistor corners.
xmrep nrd ibias nrm vss sky130_fd_pr__nfet_03v3_nvt w=24 l=0.9 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ two fingers of the transconductor's upper device
xmrep2 nrm ibias nrs vss sky130_fd_pr__nfet_03v3_nvt w=24 l=0.9 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ two fingers of its lower device
xrrep1 nrs nr1 vss sky130_fd_pr__res_high_po w=4 l=11 $ four units in series, 16 times the degeneration
xrrep2 nr1 nr2 vss sky130_fd_pr__res_high_po w=4 l=11 $ degeneration unit
xrrep3 nr2 nr3 vss sky130_fd_pr__res_high_po w=4 l=11 $ degeneration unit
xrrep4 nr3 vss vss sky130_fd_pr__res_high_po w=4 l=11 $ degeneration unit
xrps vdd nps vss sky130_fd_pr__res_high_po w=4 l=11 $ 1 kohm, xrfs cut to 4 of its 81 um width
xprep nrd npg nps vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=2 nf=8 ad=139.2 as=139.2 pd=964.64 ps=964.64 $ 8 of the 162 ifold fingers
* The replica drain sits one weak-inversion lvt drop above the mirror gate, so the native replica stays saturated while the mirror gate is at the plain diode voltage.
xpshift npg npg nrd nrd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=10 ad=58 as=58 pd=405.8 ps=405.8 $ deep in weak inversion at 8 uA, so xprep keeps about 150 mV over its saturation voltage at every corner
xmshift npg ibias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 1:10 copy, 8 uA through the level shift
xrff npg npf vss sky130_fd_pr__res_high_po w=0.35 l=6000 $ 6 Mohm filter, ifold multiplies this gate by 20
xcff vdd npf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=4 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 27 pF gate capacitor, corner near 270 Hz with the 71 pF ifold gate at tt
* At 1.62 V and 105 C the native needs the fold node near 1.15 V at the top of
* the tune range, which leaves about 0.4 V for the degeneration drop and the
* saturation voltage of xpfold together. The drop is kept small and xpfold is
* made wide, and the tt output noise limits how far either can go.
xrfs vdd nfs vss sky130_fd_pr__res_high_po w=81 l=11 $ 49 ohm, 0.16 V at tt
xpfold ifold npf nfs vdd sky130_fd_pr__pfet_01v8_lvt w=9720 l=2 nf=162 ad=2818.8 as=2818.8 pd=19533.96 ps=19533.96 $ 3.2 mA at tt, wide for a saturation voltage of 0.16 V at tt and 0.2 V hot, long for flicker

.ends spalm_bias
