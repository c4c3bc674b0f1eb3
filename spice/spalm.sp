.include spalm_ready.sp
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

* control lines, about 200 um of metal2 each from spalm_ready to the blocks
.subckt spalm_ready_wires vss pdi pdb run runb settle settleb
cpdi pdi vss 30f
cpdb pdb vss 30f
crun run vss 30f
crunb runb vss 30f
csettle settle vss 30f
csettleb settleb vss 30f
.ends spalm_ready_wires

* tp and tn are the tank pins, brought out for the bench's start-up kick.
* cturn and cground give both coils a drawn coil's capacitance, for the
* real-use bench only.
.subckt spalm vdd vss ibias en pd vtune outp outn tp tn cturn=0 cground=0

xready vdd vss pd en pdi pdb run runb settle settleb spalm_ready
xbias vdd vss ibias pdi pdb settle settleb itail ibuf ifold vbm spalm_bias
xv2i vdd vss vtune pdi settle settleb ifold itune spalm_v2i
xcore vdd vss tp tn lp ln lc run runb settle vbm itail itune spalm_core
xbuffer vdd vss tp tn run settle settleb outp outn ibuf spalm_buffer

* tank coil 8.75 nH and Miller coil 9 nH, differential
xtank tp tn vdd vss spalm_coil l=8.75n q=10 cturn={cturn} cground={cground}
xmiller lp ln lc vss spalm_coil l=9n q=10 cturn={cturn} cground={cground}

xroutes vss tp tn lp ln spalm_routes
xbufferw vss outp outn ibuf spalm_buffer_wires
xv2iw vss vtune ifold spalm_v2i_wires
xreadyw vss pdi pdb run runb settle settleb spalm_ready_wires

.ends spalm
