.subckt spalm_core vdd vss tp tn lp ln en vbm itail itune

* CROSS-COUPLED PAIR
* gm about 19 mS a side at 1.28 mA (tt), a small-signal loop gain of 2.5 at the
* slow_cold band top
xm1 tp tn xs vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92
xm2 tn tp xs vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92

* CROSS-COUPLED TAIL
* 1:25 from the 100 uA itail, so 2.5 mA; long devices for matching and low 1/f noise
xdt itail itail vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt xt itail vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=29 as=29 pd=211.6 ps=211.6
* enable in the output leg, so the mirror gate stays biased while en is low
xst xs en xt vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=211.6 ps=211.6

* MILLER GATE COUPLING
* Cc of 1 pF against about 0.15 pF at the gate keeps 85% of the tank swing.
* Both MIMs turn their bottom plate to the tank, where its parasitic costs least.
xccp gp tp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccn gn tn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 20 kohm with 1 pF puts the bias corner near 8 MHz, far below the carrier
xrbp vbm gp vss sky130_fd_pr__res_high_po w=0.35 l=21
xrbn vbm gn vss sky130_fd_pr__res_high_po w=0.35 l=21

* MILLER PAIR
* wide, so that its gate-source drop leaves the tail in saturation at slow_cold
xm3 dp gp ms vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=211.6 ps=211.6
xm4 dn gn ms vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=211.6 ps=211.6

* MILLER FEEDBACK AND LOAD
* Cf 0.3 pF with 100 ohm and the 4.5 nH coil half holds the loss flat against gm
xcfp dp tp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcfn dn tn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* two 200 ohm legs in parallel, 100 ohm a side
xrlp1 dp lp vss sky130_fd_pr__res_high_po w=5.73 l=2.2
xrlp2 dp lp vss sky130_fd_pr__res_high_po w=5.73 l=2.2
xrln1 dn ln vss sky130_fd_pr__res_high_po w=5.73 l=2.2
xrln2 dn ln vss sky130_fd_pr__res_high_po w=5.73 l=2.2

* MILLER TAIL
* 1:2.5 from itune, up to 3.5 mA at the band bottom. A mirror's flicker current
* falls as 1/L at a given current and W/L, so the tune mirror is 2 um long.
xdm itune itune vss vss sky130_fd_pr__nfet_01v8 w=240 l=2 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92
xmm mt itune vss vss sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60 ad=174 as=174 pd=1234.8 ps=1234.8
xsm ms en mt vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=423.2 ps=423.2

.ends spalm_core
