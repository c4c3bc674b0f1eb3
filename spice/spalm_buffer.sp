.subckt spalm_buffer vdd vss tp tn en settle settleb outp outn ibuf

* INPUT PAIR
* The gates hang on the tank, so the width trades the swing at the slow_cold
* band top against the tank capacitance it adds.
xinp dp tp sp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96 $ 48 um, 53 fF a side on the tank at tt, kept because the tank capacitance costs band top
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
* The 50 ohm receiver and the pad take most of the signal current, so a
* higher load resistance passes more of it out. The pair then enters triode
* at the gate peaks, where it carries the whole tail current anyway.
xrlp1 vdd dp vss sky130_fd_pr__res_high_po w=5.73 l=8 $ 2 x 526 ohm gives 263 ohm, 0.43 V drop at tt from 3.3 mA
xrlp2 vdd dp vss sky130_fd_pr__res_high_po w=5.73 l=8 $ as xrlp1
xrln1 vdd dn vss sky130_fd_pr__res_high_po w=5.73 l=8 $ as xrlp1
xrln2 vdd dn vss sky130_fd_pr__res_high_po w=5.73 l=8 $ as xrlp1

* TAIL MIRROR
xdiode ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 0.89 V at 100 uA at slow_cold, headroom for the source in the bias block
xtail leg tailgate vss vss sky130_fd_pr__nfet_01v8 w=264 l=0.5 nf=132 ad=76.56 as=76.56 pd=604.56 ps=604.56 $ 33 x the diode for 3.3 mA, 111 mV out at the slow_cold band top with a 90 uA reference and the pad, 0.3 V above vdsat there

* GATE FILTER
* The capacitor sits on vss, the mirror's own rail, so supply ripple does not
* reach the tail gate, and after power-down the gate starts from vss with the
* diode.
xrfilter ibuf tailgate vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 500 kohm, corner near 17 kHz with xcfilter
xcfilter vss tailgate vss vss sky130_fd_pr__nfet_01v8 w=120 l=20 nf=6 ad=34.8 as=34.8 pd=243.48 ps=243.48 $ 18 pF MOS capacitor, inverted at the gate voltage at every corner

* FAST SETTLE
* The gate sits at 0.81 to 0.89 V, where only the lvt pfet is well on at
* slow_cold. The nfet beside it takes the opposite edge, which offsets part of
* the pfet's charge when the switch opens, and pulls the gate fully to vss in
* power-down.
xsettlep ibuf settleb tailgate vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3.5 kohm at slow_cold, the gate within 0.05% 0.52 us after ibuf steps on there
xsettlen ibuf settle tailgate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles a third to a half faster than the pfet alone, and halves its step at opening at fast_hot

* ENABLE
* The switch sits in the output leg, above the mirror, so the mirror gate
* stays at its operating voltage while en is low.
xen tail en leg vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96 $ 0.12 V drop at slow_cold, 3.1 mA with en at 1.62 V

* OUTPUT COUPLING
* Top plates (c0) face the drains, so the metal3 bottom plates load the
* 50 ohm side instead of the load resistors.
xcp1 dp outp sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2 x 2.5 pF a side, 13 ohm at 2.5 GHz, 35 um sides pass the capm.6 check of the KLayout deck
xcp2 dp outp sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ as xcp1
xcn1 dn outn sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ as xcp1
xcn2 dn outn sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ as xcp1

.ends spalm_buffer
