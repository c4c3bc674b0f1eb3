.subckt spalm_buffer vdd vss tp tn en outp outn ibuf

* INPUT PAIR
* The gates hang on the tank, so the width trades the swing at the slow_cold
* band top against the tank capacitance it adds.
xinp dp tp sp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96 $ 48 um gives 120 mV out at 0.25 V peak for 52 fF a side
xinn dn tn sn vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96 $ as xinp

* DEGENERATION
xrsp1 sp tail vss sky130_fd_pr__res_high_po w=5.73 l=1 $ 4 x 128 ohm gives 32 ohm, light enough to keep full switching
xrsp2 sp tail vss sky130_fd_pr__res_high_po w=5.73 l=1 $ as xrsp1
xrsp3 sp tail vss sky130_fd_pr__res_high_po w=5.73 l=1 $ as xrsp1
xrsp4 sp tail vss sky130_fd_pr__res_high_po w=5.73 l=1 $ as xrsp1
xrsn1 sn tail vss sky130_fd_pr__res_high_po w=5.73 l=1 $ as xrsp1
xrsn2 sn tail vss sky130_fd_pr__res_high_po w=5.73 l=1 $ as xrsp1
xrsn3 sn tail vss sky130_fd_pr__res_high_po w=5.73 l=1 $ as xrsp1
xrsn4 sn tail vss sky130_fd_pr__res_high_po w=5.73 l=1 $ as xrsp1

* LOADS
xrlp1 vdd dp vss sky130_fd_pr__res_high_po w=5.73 l=4 $ 2 x 294 ohm gives 147 ohm, 130 mV at tt from 3 mA
xrlp2 vdd dp vss sky130_fd_pr__res_high_po w=5.73 l=4 $ as xrlp1
xrln1 vdd dn vss sky130_fd_pr__res_high_po w=5.73 l=4 $ as xrlp1
xrln2 vdd dn vss sky130_fd_pr__res_high_po w=5.73 l=4 $ as xrlp1

* TAIL MIRROR
xdiode ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 0.89 V at 100 uA at slow_cold, headroom for the source in the bias block
xtail leg ibuf vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=120 ad=69.6 as=69.6 pd=549.6 ps=549.6 $ 30 x the diode for 3 mA, 0.3 V above vdsat at slow_cold

* ENABLE
* The switch sits in the output leg, above the mirror, so the mirror gate
* stays at its operating voltage while en is low.
xen tail en leg vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96 $ 0.1 V drop at 3 mA with en at 1.62 V

* OUTPUT COUPLING
* Top plates (c0) face the drains, so the metal3 bottom plates load the
* 50 ohm side instead of the load resistors.
xcp1 dp outp sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2 x 2.5 pF a side, 13 ohm at 2.5 GHz, 35 um sides pass the capm.6 check of the KLayout deck
xcp2 dp outp sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ as xcp1
xcn1 dn outn sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ as xcp1
xcn2 dn outn sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ as xcp1

.ends spalm_buffer
