.include spalm_core.sp
.include spalm_v2i.sp
.include spalm_buffer.sp
.include spalm_bias.sp
.include spalm_coil.sp

* Wiring estimates for each block until it is drawn. The MIM bottom plates
* (about 0.034 fF/um2 to substrate) are counted here because the kit's model
* leaves them out.
.subckt spalm_core_wires vss tp tn lp ln itail itune vbm en
* route to the tank coil and the buffer, plus Cc and Cf bottom plates
ctp tp vss 61f
ctn tn vss 61f
clp lp vss 30f
cln ln vss 30f
citail itail vss 20f
citune itune vss 20f
cvbm vbm vss 20f
cen en vss 20f
.ends spalm_core_wires

.subckt spalm_buffer_wires vss outp outn ibuf
* 5 pF coupling bottom plates and the route to the pads
coutp outp vss 135f
coutn outn vss 135f
cibuf ibuf vss 20f
.ends spalm_buffer_wires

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

* tank coil 8.8 nH and Miller coil 9 nH, differential
xtank tp tn vdd spalm_coil l=9.5n q=10
xmiller lp ln lc spalm_coil l=9n q=10

xcorew vss tp tn lp ln itail itune vbm en spalm_core_wires
xbufferw vss outp outn ibuf spalm_buffer_wires
xv2iw vss vtune ifold spalm_v2i_wires

.ends spalm
