.include spalm_core.sp
.include spalm_v2i.sp
.include spalm_buffer.sp
.include spalm_bias.sp
.include spalm_coil.sp

* Wiring estimates for each block not yet drawn. The MIM bottom plates
* (about 0.034 fF/um2 to substrate) are counted here because the kit's model
* leaves them out. The core is drawn, and its extracted netlist carries its own
* wiring up to its edge.
.subckt spalm_buffer_wires vss outp outn ibuf
* 5 pF coupling bottom plates and the route to the pads
coutp outp vss 135f
coutn outn vss 135f
cibuf ibuf vss 20f
.ends spalm_buffer_wires

* routes outside the core: about 100 um of metal5 from the core's edge to the
* tank coil and the buffer, and of metal4 to the Miller coil
.subckt spalm_routes vss tp tn lp ln
ctp tp vss 25f
ctn tn vss 25f
clp lp vss 12f
cln ln vss 12f
.ends spalm_routes

.subckt spalm_v2i_wires vss vtune ifold
cvtune vtune vss 20f
cifold ifold vss 20f
.ends spalm_v2i_wires

* tp and tn are the tank pins, brought out for the bench's start-up kick
.subckt spalm vdd vss ibias en vtune outp outn tp tn

xbias vdd vss ibias itail ibuf ifold vbm spalm_bias
xv2i vdd vss vtune ifold itune spalm_v2i
xcore vdd vss tp tn lp ln lc en vbm itail itune spalm_core
xbuffer vdd vss tp tn en outp outn ibuf spalm_buffer

* tank coil 9.2 nH and Miller coil 9 nH, differential
xtank tp tn vdd spalm_coil l=9.2n q=10
xmiller lp ln lc spalm_coil l=9n q=10

xroutes vss tp tn lp ln spalm_routes
xbufferw vss outp outn ibuf spalm_buffer_wires
xv2iw vss vtune ifold spalm_v2i_wires

.ends spalm
