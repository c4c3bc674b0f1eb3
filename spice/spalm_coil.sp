.subckt spalm_coil a b ct l=5n q=10

* Q set at 2.5 GHz by the series resistance of each half
.param rhalf={6.2832*2.5e9*l/2/q}
la a ra {l/2}
ra ra ct {rhalf}
lb b rb {l/2}
rb rb ct {rhalf}

.ends spalm_coil
