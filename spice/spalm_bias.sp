.subckt spalm_bias vdd vss ibias pd pdb settle settleb itail ibuf ifold vbm

* REFERENCE
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.00 V at 100 uA with almost no drift over the corners, also the replica gate
* The copies take the reference through a pass gate, so that their gates can
* sit at vss in power-down while the reference diode stays on.
xsrefn ibias pdb nref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt pair, so one of the two conducts at 1.0 V at every corner
xsrefp ibias pd nref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gates only, no DC current
xdref nref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy gates to vss in power-down

* TAIL AND BUFFER REFERENCES
xmturn nturn nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy into the turn-around
xpturn nturn nturn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3 $ lvt and wide so xmturn keeps its headroom at slow_cold
xuturn nturn pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror gate to vdd in power-down
xrtf nturn ntf vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 500 kohm filter, the tails downstream multiply this current by about 30
xstfn nturn settle ntf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, well on at the 0.68 V gate of slow_cold
xstfp nturn settleb ntf vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short, for the least channel charge at fast_hot
xstfd ntf settleb ntf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xstfn, takes up the charge it leaves on ntf
xstfe ntf settle ntf vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half of xstfp, for its charge
xctf vdd ntf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=20 nf=6 ad=34.8 as=34.8 pd=243.48 ps=243.48 $ 20 pF gate capacitor, corner near 13 kHz, large against the fast-settle switch's charge
xptail itail ntf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3 $ 1:1, 100 uA
xpbuf ibuf ntf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3 $ 1:1, 100 uA
xditail itail pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core tail gate to vss in power-down
xdibuf ibuf pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer tail gate to vss in power-down

* MILLER GATE BIAS
* vbm sits one Miller gate-source drop above the Miller tail's headroom: a
* replica of the Miller device at its peak current density, lifted by 0.35 V.
* A supply divider cannot follow the NMOS threshold, which starved the tail
* at slow_cold.
xpvbm nvbr ntf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ 1:2 copy, 50 uA
xrvbm nvbr nvx vss sky130_fd_pr__res_high_po w=1 l=20.4 $ 7 kohm, 0.35 V for the tail mirror and its switch
xmvbm nvx nvx vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ 21 uA/um, the Miller pair's density at 4.2 mA
xrvf nvbr vbm vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm filter, vbm carries no DC current
xsvfn nvbr settle vbm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ charges vbm from vss after power-down
xsvfp nvbr settleb vbm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbm sits too high for the NMOS at slow_cold; wide, so vbm follows a supply ramp
xsvfd vbm settle vbm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xsvfp, takes up the charge it leaves on vbm
xcv1 vbm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF to vss, corner near 16 kHz
xcv2 vbm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF to vss
xdvbm vbm pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Miller gates to vss in power-down

* FOLD CURRENT REPLICA
* A scaled copy of the degenerated native stack, biased at the reference
* voltage, sets ifold so that ifold tracks the native and resistor corners.
xmrep nrn nref nrm vss sky130_fd_pr__nfet_03v3_nvt w=24 l=0.9 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ two fingers of the transconductor's upper device
xmrep2 nrm nref nrs vss sky130_fd_pr__nfet_03v3_nvt w=24 l=0.9 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ two fingers of its lower device
xrrep1 nrs nr1 vss sky130_fd_pr__res_high_po w=4 l=11 $ four units in series, 16 times the degeneration
xrrep2 nr1 nr2 vss sky130_fd_pr__res_high_po w=4 l=11 $ degeneration unit
xrrep3 nr2 nr3 vss sky130_fd_pr__res_high_po w=4 l=11 $ degeneration unit
xrrep4 nr3 vss vss sky130_fd_pr__res_high_po w=4 l=11 $ degeneration unit
* A native conducts with its gate at vss, so the replica gets a switch of its own.
xsrep nrd pd nrn vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ replica off in power-down; long, since the level shift lifts its source almost to vdd there
xrps nsw nps vss sky130_fd_pr__res_high_po w=4 l=11 $ 1 kohm, xrfs cut to 4 of its 81 um width
xprep nrd npg nps vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=2 nf=8 ad=139.2 as=139.2 pd=964.64 ps=964.64 $ 8 of the 162 ifold fingers
* The replica drain sits one weak-inversion lvt drop above the mirror gate, so
* the native replica stays saturated while the mirror gate is at the plain
* diode voltage.
xpshift npg npg nrd nrd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=10 ad=58 as=58 pd=405.8 ps=405.8 $ deep in weak inversion at 8 uA, so xprep keeps about 150 mV over its saturation voltage at every corner
xmshift npg nref vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=2 ad=0.226 as=0.226 pd=2.14 ps=2.14 $ 8 uA through the level shift; xpdet's 1 uA more brings ifold to 3.2 mA at tt
xupg npg pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror gate to vdd in power-down

* IFOLD GATE SLEW
* xmshift alone would pull the ifold gate down at 8 uA, 5 to 12 us for its
* 90 pF after power-down. xpdet copies the level shift's current, which stops
* while the gate is above its operating point, so its 1 uA load turns xnslew
* on. At the operating point xpdet can carry about 4 uA, the pull-down is off,
* and the replica loop's gain makes the turn-off sharp.
xpdet ndet npg nrd nrd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=5 ad=29 as=29 pd=202.9 ps=202.9 $ half of xpshift
xmdet ndet nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8.4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 uA, a quarter of what xpdet can carry at the operating point
xuddet ndet pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ detector output high in power-down, so neither xpdet nor the inverter draws current
xpinv nslg ndet vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so it stays off with its gate 0.5 V below vdd at fast_hot
xninv nslg ndet vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, so a small rise of ndet stops the pull-down
* The switch on the filtered gate is narrow, since every junction there leaks
* into the 6 Mohm node at fast_hot.
xsslewf npf settle nsa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least width
xnslew nsa nslg nsl vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 150 uA, a slew of 1 V in 0.6 us with little overshoot
xnslewg npg nslg nsl vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a tenth of xnslew for the diode side's tenth of the capacitance
xsslew nsl settle nsl2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slew only while settle is high
xdslew nsl2 pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ and never in power-down, where settle is high too

* IFOLD
xrff npg npf vss sky130_fd_pr__res_high_po w=0.35 l=6000 $ 6 Mohm filter, ifold multiplies this gate by 20
* The NMOS and the PMOS junctions on npf leak in opposite directions at
* fast_hot, and these widths nearly cancel in the 6 Mohm node. Each dummy takes
* up the charge that its switch leaves on npf.
xsffn npg settle npf vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 0.6 kohm at tt
xsffe npf settleb npf vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of xsffn
xsffp npg settleb npf vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=5.22 as=5.22 pd=38.32 ps=38.32 $ carries the slew above the NMOS's reach
xsffd npf settle npf vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16 $ half of xsffp
* The capacitor sits on the switched fold supply, so that the gate follows
* the switch's own noise.
xcff nsw npf nsw nsw sky130_fd_pr__pfet_01v8_lvt w=700 l=4 nf=35 ad=203 as=203 pd=1420.3 ps=1420.3 $ 19 pF gate capacitor, corner near 300 Hz with the 71 pF ifold gate at tt
xpdfold nsw pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=720 l=0.15 nf=36 ad=208.8 as=208.8 pd=1460.88 ps=1460.88 $ power-down switch of ifold and its replica, 7 ohm at slow_cold
* At 1.62 V and 105 C the native needs the fold node near 1.15 V at the top of
* the tune range, which leaves about 0.4 V for the degeneration drop and the
* saturation voltage of xpfold together. The drop is kept small and xpfold is
* made wide, and the tt output noise limits how far either can go.
xrfs nsw nfs vss sky130_fd_pr__res_high_po w=81 l=11 $ 49 ohm, 0.16 V at tt
xpfold ifold npf nfs vdd sky130_fd_pr__pfet_01v8_lvt w=9720 l=2 nf=162 ad=2818.8 as=2818.8 pd=19533.96 ps=19533.96 $ 3.2 mA at tt, wide for a saturation voltage of 0.16 V at tt and 0.2 V hot, long for flicker

.ends spalm_bias
