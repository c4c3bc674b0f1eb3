.subckt spalm_coil a b ct vss l=5n q=10 cturn=0 cground=0

* Q set at 2.5 GHz by the series resistance of each half
.param rhalf={6.2832*2.5e9*l/2/q}
la a ra {l/2}
ra ra ct {rhalf}
lb b rb {l/2}
rb rb ct {rhalf}

* The specification's coil is ideal. cturn across each half and cground from
* each end to vss stand for a drawn coil's own capacitance in the real-use
* bench.
cta a ct {cturn}
ctb b ct {cturn}
cga a vss {cground}
cgb b vss {cground}

.ends spalm_coil
