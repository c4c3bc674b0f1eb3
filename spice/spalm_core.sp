.subckt spalm_core vdd vss tp tn lp ln lc en enb settle vbm itail itune

* CROSS-COUPLED PAIR
* small-signal loop gain of 3.4 at the slow_cold band top, where the loaded Q
* is lowest; each more micron of width costs band top
xm1 tp tn xs vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92
xm2 tn tp xs vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92

* CROSS-COUPLED TAIL
* The amplitude, and through the limiting Miller pair the frequency, follow
* this current, so its gate is filtered far below 1 MHz and its output device
* is long and degenerated. Diode and output share one resistor unit, 5 in
* series against 7 in parallel, so the 1:35 ratio holds over the corners.
xdt itail itail dts vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16 $ two of the output's 16 um fingers
xrdt1 dts dt1 vss sky130_fd_pr__res_high_po w=5.73 l=7.8 $ 500 ohm unit
xrdt2 dt1 dt2 vss sky130_fd_pr__res_high_po w=5.73 l=7.8 $ unit
xrdt3 dt2 dt3 vss sky130_fd_pr__res_high_po w=5.73 l=7.8 $ unit
xrdt4 dt3 dt4 vss sky130_fd_pr__res_high_po w=5.73 l=7.8 $ unit
xrdt5 dt4 vss vss sky130_fd_pr__res_high_po w=5.73 l=7.8 $ unit
xrtf1 itail tf1 vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 2 Mohm filter in four segments
xrtf2 tf1 tf2 vss sky130_fd_pr__res_high_po w=0.35 l=500 $ segment
xrtf3 tf2 tf3 vss sky130_fd_pr__res_high_po w=0.35 l=500 $ segment
xrtf4 tf3 xg vss sky130_fd_pr__res_high_po w=0.35 l=500 $ segment
* The fast-settle switch is a native device because xg sits at 1.03 to 1.14 V,
* where a 1.8 V nfet with settle at 1.62 V stays off at slow_cold.
xsettle itail settle xg vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.4 to 1.7 kohm, and its charge at opening moves xg by about 0.1 mV
xctf vss xg vss vss sky130_fd_pr__nfet_01v8 w=300 l=10 nf=10 ad=87 as=87 pd=605.8 ps=605.8 $ about 25 pF of gate, which with the tail's own puts the corner near 2 kHz
xmt xd xg mts vss sky130_fd_pr__nfet_01v8 w=1120 l=2 nf=70 ad=324.8 as=324.8 pd=2280.6 ps=2280.6 $ 3.5 mA, about 0.3 V over saturation at slow_cold after xsw's drop
xrmt1 mts vss vss sky130_fd_pr__res_high_po w=5.73 l=7.8 $ seven units in parallel, 71 ohm, 0.25 V
xrmt2 mts vss vss sky130_fd_pr__res_high_po w=5.73 l=7.8 $ unit
xrmt3 mts vss vss sky130_fd_pr__res_high_po w=5.73 l=7.8 $ unit
xrmt4 mts vss vss sky130_fd_pr__res_high_po w=5.73 l=7.8 $ unit
xrmt5 mts vss vss sky130_fd_pr__res_high_po w=5.73 l=7.8 $ unit
xrmt6 mts vss vss sky130_fd_pr__res_high_po w=5.73 l=7.8 $ unit
xrmt7 mts vss vss sky130_fd_pr__res_high_po w=5.73 l=7.8 $ unit

* ENABLE
* With en low the tail current flows through xpark instead of the pair, which
* holds the tail's drain xd within 25 mV of its running average at every
* corner. xd then does not step at release, and nothing kicks the filtered
* gate xg through the 115 fF between them.
xsw xs en xd vss sky130_fd_pr__nfet_01v8_lvt w=600 l=0.35 nf=60 ad=174 as=174 pd=1234.8 ps=1234.8 $ 45 to 105 mV at 3.5 mA, where a plain nfet twice as wide drops 75 to 130 mV
xpark vdd enb xd vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.35 nf=30 ad=87 as=87 pd=617.4 ps=617.4 $ its drop at 3.5 mA follows the pair's and xsw's together over the corners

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

* MILLER COIL CENTRE TAP
* Lowers the Miller drains in step with the Miller current, so the pair's
* largest Vds at the fast_hot band bottom stays well inside the 1.95 V range
* of the 1.8 V models.
xrlc1 vdd lc vss sky130_fd_pr__res_high_po w=5.73 l=1 $ three in parallel, about 43 ohm
xrlc2 vdd lc vss sky130_fd_pr__res_high_po w=5.73 l=1
xrlc3 vdd lc vss sky130_fd_pr__res_high_po w=5.73 l=1

* MILLER TAIL
* Degenerated low-threshold mirror: the resistors set most of the tail's
* noise, and the lvt diode keeps the itune node low for the common-gate device
* that feeds it. 4:5 in devices and resistor units.
xdm itune itune dms vss sky130_fd_pr__nfet_01v8_lvt w=720 l=1 nf=72 ad=208.8 as=208.8 pd=1481.76 ps=1481.76
xrdm1 dms vss vss sky130_fd_pr__res_high_po w=5.73 l=2.67 $ 220 ohm unit
xrdm2 dms vss vss sky130_fd_pr__res_high_po w=5.73 l=2.67 $ unit
xrdm3 dms vss vss sky130_fd_pr__res_high_po w=5.73 l=2.67 $ unit
xrdm4 dms vss vss sky130_fd_pr__res_high_po w=5.73 l=2.67 $ unit
xmm mt itune mms vss sky130_fd_pr__nfet_01v8_lvt w=900 l=1 nf=90 ad=261 as=261 pd=1852.2 ps=1852.2 $ up to 3.6 mA at the tt band bottom
xrmm1 mms vss vss sky130_fd_pr__res_high_po w=5.73 l=2.67 $ five units in parallel, 44 ohm
xrmm2 mms vss vss sky130_fd_pr__res_high_po w=5.73 l=2.67 $ unit
xrmm3 mms vss vss sky130_fd_pr__res_high_po w=5.73 l=2.67 $ unit
xrmm4 mms vss vss sky130_fd_pr__res_high_po w=5.73 l=2.67 $ unit
xrmm5 mms vss vss sky130_fd_pr__res_high_po w=5.73 l=2.67 $ unit
xsm ms en mt vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=423.2 ps=423.2

.ends spalm_core
