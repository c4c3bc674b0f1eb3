# Spalm

Spalm is a 2.5 GHz LC voltage-controlled oscillator for SKY130, the clock source of a serializer and clock-recovery PLL. It covers 2.45 to 2.55 GHz for a tune input of 0.2 to 1.2 V. The kit has no characterised varactor, so the tank is tuned by the Miller capacitance of a differential pair with an inductive-resistive load, whose transconductance the tune current sets. There is no logic and no trim.

```
                      ifold                          vbm (Miller gate bias)
 ibias --> [spalm_bias] ---> [spalm_v2i] <-- vtune       |
              |  itail, ibuf        | itune               v
              v                     v                  Cc (MIM)
 en ---> [spalm_core: XCP + filtered tail + bypass | Miller pair + 4:5 tail mirror + Cf + res_high_po] <--> lp/ln/lc  Miller coil
                   tp/tn  <-->  tank coil
                     |
                     +--> [spalm_buffer] --> cap_mim_m3_1 --> outp/outn --> 100 ohm
```

| Block | File | Contents |
|---|---|---|
| spalm | spice/spalm.sp | top level: the blocks, both coils (9.2 nH tank, 9 nH Miller, Q 10), route estimates outside the core, wiring estimates for the blocks not drawn |
| spalm_core | spice/spalm_core.sp, drawn by layout/spalm_core.py | cross-coupled nfet_01v8 pair, its 3.5 mA tail with a filtered gate and degeneration, a pfet that carries the tail past the pair while en is low, Miller pair with Cc, Cf and res_high_po loads, a 43 ohm resistor to the Miller coil's centre tap, a degenerated lvt 4:5 Miller tail mirror from itune with an enable switch |
| spalm_v2i | spice/spalm_v2i.sp | degenerated stack of two nfet_03v3_nvt folded into ifold, pfet_01v8_lvt common-gate output to itune, fold-node bias that follows vtune |
| spalm_buffer | spice/spalm_buffer.sp | degenerated nfet_01v8 pair, res_high_po loads, 3 mA tail with enable switch, 5 pF MIM output coupling |
| spalm_bias | spice/spalm_bias.sp | ibias diode, PMOS turn-around to itail and ibuf, ifold from a replica of the transconductor, vbm from a replica of the Miller device |
| spalm_coil | spice/spalm_coil.sp | centre-tapped lumped coil, two halves with the series resistance for Q 10 at 2.5 GHz |

Spalm has no feedback amplifier and no self-biased block (ibias comes from the bench), so no stability or bias start-up row applies.

## Pins

| Pin | Function |
|---|---|
| vdd, vss | supply, 1.62 to 1.98 V |
| ibias | 100 uA reference, sunk |
| en | high enables the oscillation. Low only gates it: the bias, the V2I, the filtered mirror gates and the cross-coupled tail stay on, so that release takes about 2 ns. The supply current with en low is 7.39 mA at tt (6.75 at slow_cold, 8.11 at fast_hot), from an enable-low transient of the tune bench in the CI run below. en must reach vdd, because the tail bypass is a pfet from vdd with en on its gate. |
| vtune | 0.2 to 1.2 V, frequency rises with vtune. 0.89 pF at tt (0.89 to 0.91 pF over the corners), from the model bench's AC run of the IP in the CI run below. |
| outp, outn | AC-coupled differential output for a 100 ohm load |
| tp, tn | tank nodes, brought out for the start-up bench's kick and left open in use |

## Results

Every figure below is from the CI run of commit ef3ea6e (`.ci/run` on a clean clone with an empty HOME, `signoff run` of signoff/spalm.toml and signoff/spalm_core.toml, reports in build/signoff/spalm/ and build/signoff/spalm_core/), unless a row says otherwise. doc/datasheet.md holds the same run's figures as minimum, typical and maximum, with its plots. The core is the extracted layout (Magic, capacitance only, its parallel fingers joined), and the bias, V2I, buffer and coils are schematics, which signoff's report calls "met on the schematic" because they are not drawn. The figure in brackets is the same bench on the core's schematic (`signoff sim --schematic`), which carries no wiring of its own now that the core is drawn, so the bracket shows how far extraction moved each figure. The brackets of the model bench's rows are from commit ef3ea6e, the others from commit 5f6ac97, whose circuits and other benches are the same.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| band_low, lowest frequency (GHz) | at most 2.45 | 2.316 (2.407) | 2.261 (2.328) | 2.319 (2.439) | met |
| band_high, highest frequency (GHz) | at least 2.55 | 2.761 (2.840) | 3.008 (3.084) | 2.621 (2.737) | met |
| tune_ratio, fmax/fmin | at least 1.15 at tt | 1.192 (1.180) | | | met |
| tune_sign, off-sign 0.1 V steps | at most 0 | 0 (0) | 0 (0) | 0 (0) | met |
| buffer_swing, smallest peak differential output (mV) | at least 100 | 118.4 (119.6) | 111.5 (112.2) | 127.3 (127.9) | met |
| power, largest supply power (mW) | at most 30 at tt | 24.99 (25.00) | | | met |
| function_typical and function_corners, silent tune points | at most 0 | 0 | 0 | 0 | met |
| startup, t90 after enable (ns) | at most 50 | 1.99 (1.83) | 1.83 (1.79) | 2.29 (2.10) | met |
| startup_mismatch, slowest of 20 samples at tt (ns) | at most 50 | 2.12 | | | met |
| core_startup, the drawn core alone (ns) | at most 50 | 1.99 | 1.88 | 2.24 | met |
| phase_noise, estimate at 1 MHz, mid-band (dBc/Hz) | at most -105 at tt | -107.4 (-107.2) | | | met |
| model_agreement, model's mid-band frequency error (%) | at most 1.5 | 0.046 (0.055) | 0.004 | 0.015 | met |
| v2i_monotonic, smallest itune fall per 0.1 V (uA) | at least 10 | 212.3 | 186.7 | 236.0 | met |
| v2i_headroom, smallest itune (uA) | at least 20 | 317.6 | 204.9 | 462.1 | met |
| v2i_saturation, smallest fold-device margin (mV) | at least 25 | 99.2 | 53.2 | 98.2 | met |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_hot (ff, 1.98 V, 105 C, res and cap low). Of the stretch rows, the 2.40 to 2.60 GHz band is met at every corner and the -110 dBc/Hz phase noise is missed (-107.4 dBc/Hz). The rows v2i_monotonic, v2i_headroom and v2i_saturation are the project's own, and core_startup is the one row of signoff/spalm_core.toml, which also passes zero DRC errors in the kit's KLayout deck and in Magic and an LVS match in netgen. signoff/pending, which CI prints, holds no binding row. The three planted faults are caught: a V2I degeneration drawn 1 um long fails v2i_monotonic, the fold device's gate wired to the replica's unfiltered diode node fails phase_noise (-99.5 dBc/Hz at tt in the same run), and a layout script whose cross-coupling strap misses the gate bars fails lvs.

### Designer's figures

From the same CI run's tune bench, extracted core:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| largest drift between the halves of a tune point's window (ppm) | 11.4 | 9.5 | 11.7 |
| tank amplitude, peak differential at 0.2 / 0.7 / 1.2 V (mV) | 897 / 847 / 782 | 697 / 678 / 680 | 1107 / 1043 / 951 |
| loaded Q at vtune 0.2 / 1.2 V | 3.55 / 2.15 | 2.67 / 1.51 | 4.90 / 3.05 |
| small-signal loop gain at vtune 0.2 / 1.2 V | 4.15 / 3.72 | 3.41 / 3.41 | 4.96 / 4.02 |
| Miller Vds at the gate peak, smallest over the points (mV) | 566 | 520 | 554 |
| Miller tail headroom, Vds less Vdsat at the source's trough, smallest (mV) | 129 | 128 | 127 |
| cross-coupled tail headroom, smallest (mV) | 561 | 343 | 783 |
| largest Vds / Vgs / Vgd of any core or buffer device (mV) | 1585 / 1334 / 1313 | 1376 / 1195 / 1172 | 1731 / 1464 / 1438 |

In the same run's 20 mismatch samples at tt, the mid-band frequency of the kicked reference lies between 2.4397 and 2.4515 GHz (standard deviation 2.8 MHz) and t90 between 1.63 and 2.12 ns.

The largest Vds is the Miller pair's at every corner, 0.22 V inside the 1.95 V range of the 1.8 V models at fast_hot. The largest Vgs and Vgd are the Miller tail's enable switch at every corner.

The bias currents at vtune = 0.7 V, from the operating point of the same run's tune bench (en high), in uA:

| Corner | itail | ibuf | ifold | itune | cross-coupled tail | Miller tail | buffer tail |
|---|---|---|---|---|---|---|---|
| tt | 100.5 | 101.6 | 3205 | 1659 | 3507 | 2028 | 2990 |
| slow_cold | 96.4 | 98.0 | 2765 | 1481 | 3349 | 1803 | 2820 |
| fast_hot | 103.8 | 104.5 | 3747 | 1884 | 3636 | 2306 | 3129 |

The Miller tail runs from 3412 uA at vtune = 0.2 V to 394 uA at 1.2 V at tt.

### Phase-noise estimate

The model bench (`make noise`) runs .noise of the whole IP at its operating point at vtune = 0.7 V, at 10 kHz, 100 kHz, 1 MHz and 10 MHz. The core's term is Leeson's formula with the .noise current across the tank and the loaded Q. The tune path's term is narrow-band FM of the Miller tail current through the Verilog-A model's own tuning gain, at the same corner. The cross-coupled tail current and the Miller gate bias with its gate resistors each move the frequency through a sensitivity that the bench measures on the core alone, fed with bench currents about the operating point. The figure is an estimate, not a periodic noise analysis. From the same CI run, extracted core, in dBc/Hz at 1 MHz:

| Term | tt | slow_cold | fast_hot |
|---|---|---|---|
| core, Leeson with the loaded Q | -109.5 | -107.8 | -111.4 |
| tune path | -112.0 | -109.6 | -113.9 |
| cross-coupled tail | -121.4 | -117.8 | -135.0 |
| Miller gate bias | -145.7 | -142.1 | -142.5 |
| sum (the row is judged at tt) | -107.4 | -105.4 | -109.4 |
| bench resistors in the tune path, beside the figure | -120.0 | -117.7 | -121.8 |

At tt the tank's noise factor from .noise is 8.9 at a loaded Q of 3.2 and 847 mV peak differential, and the model's tuning gain is -228 MHz per unit of relative Miller tail current (353 MHz/V against vtune). The terms at the other offsets are in doc/datasheet.md. The resizing that took the first landing's -88.6 dBc/Hz to this figure is in doc/failure_log.rst.

### Behavioural model

model/spalm.va is a Verilog-A model with the IP's pins, compiled by OpenVAF (`make model`) and loaded by every simulation of signoff/spalm.toml. It integrates the phase with ddt on an internal node and drives a differential sine through the buffer's output impedance. Its tuning curve is the V2I's cubic itune(vtune) followed by 1/f^2 as a cubic in sqrt(itune), and en gates its swing with the measured start-up time. The model bench fits it at each corner from runs of its own at that corner, none of them at vtune = 0.7 V: a DC sweep of vtune through the IP, the core and buffer fed with bench currents at four tune currents, and an AC run of the buffer. It then runs the model and the whole IP at vtune = 0.7 V:

| Corner | whole IP (GHz) | model (GHz) | error (%) | model's gain (MHz/V) | largest itune fit residual (uA) |
|---|---|---|---|---|---|
| tt | 2.44653 | 2.44766 | 0.046 | 353 | 4.6 |
| slow_cold | 2.44320 | 2.44309 | 0.004 | 521 | 8.7 |
| fast_hot | 2.41743 | 2.41707 | 0.015 | 259 | 3.1 |

The model has no noise, continues along the end slope outside 0.2 to 1.2 V, and leaves out the frequency's slow recovery after en rises (5.6 MHz low 20 to 30 ns after release at tt, 8.8 MHz at slow_cold, from the startup bench). doc/datasheet.md lists its parameters at each corner.

### Tune path

The DC sweep of spalm_bias and spalm_v2i (`make v2i-sweep`, the same CI run's v2i bench) shows itune falling at every step from 0.2 to 1.2 V at each corner, with every fold device saturated at both tune ends:

| Corner | itune at 0.2 V (uA) | itune at 1.2 V (uA) | smallest fall per 0.1 V (uA) | ifold (uA) | smallest saturation margin (mV) | itune noise at 1 MHz (pA/rtHz) |
|---|---|---|---|---|---|---|
| tt | 2845 | 318 | 212.3 | 3205 | 99 | 16.7 |
| slow_cold | 2581 | 205 | 186.7 | 2765 | 53 | 14.4 |
| fast_hot | 3163 | 462 | 236.0 | 3747 | 98 | 19.5 |

### Crossings

`make crossings` ran once at commit 5f6ac97, outside CI, with the extracted core: the v2i, buffer, tune (every tune point) and startup benches at each crossing of the specification's ranges that the CI corners leave out. Every crossing met the band, tune-sign, buffer-swing and start-up limits and the project's V2I rows, and no case failed. fmax/fmin, which the specification sets at typical only, is 1.150 at tt with res and cap low, on its 1.15 limit. The make target keeps the logs in build/crossings/.

| Crossing | f at 0.2 V (GHz) | f at 1.2 V (GHz) | fmax/fmin | off-sign steps | smallest output (mV) | largest Vds (mV) | Miller tail headroom (mV) | t90 (ns) | V2I smallest step (uA) | V2I smallest margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 105 C | 2.324 | 2.754 | 1.185 | 0 | 113.7 | 1409 | 52 | 2.09 | 196.2 | 59 |
| ff, 1.62 V, 105 C | 2.301 | 2.713 | 1.179 | 0 | 118.7 | 1353 | 95 | 2.22 | 206.5 | 51 |
| ff, 1.98 V, -40 C | 2.300 | 2.771 | 1.205 | 0 | 123.0 | 1718 | 230 | 1.88 | 227.9 | 123 |
| tt, res and cap high | 2.264 | 2.894 | 1.278 | 0 | 118.5 | 1498 | 147 | 2.03 | 191.7 | 107 |
| tt, res and cap low | 2.344 | 2.695 | 1.150 | 0 | 119.2 | 1644 | 124 | 1.96 | 239.9 | 90 |
| ss, 1.62 V, -40 C, res and cap low | 2.367 | 2.752 | 1.163 | 0 | 111.2 | 1527 | 114 | 1.75 | 232.5 | 61 |
| ff, 1.62 V, 105 C, res and cap high | 2.261 | 2.833 | 1.253 | 0 | 117.9 | 1265 | 118 | 2.33 | 186.5 | 43 |

The smallest Miller tail headroom of any crossing is 52 mV at ss, 1.62 V, 105 C, at vtune = 0.2 V, and the smallest V2I saturation margin 43 mV at ff, 1.62 V, 105 C with res and cap high.

## Running it

On a fresh machine with the tools below, from the repository root:

```
make tune     # installs the Python packages, draws and extracts the core, then the tune sweep at typical
make check    # installs, then the pytest cases and the whole sign-off run of both configurations (what .ci/run calls)
```

`make model` compiles the Verilog-A model into build/model/spalm.osdi, which every other target needs. `make startup` runs the start-up bench at typical, `make noise` the model bench (model fit, agreement and phase-noise estimate) at typical, `make core` the drawn core's own start-up bench, `make v2i-sweep` the V2I transfer at the three CI corners, and `make crossings` each block's bench at the crossings. `make layout` draws the core's GDS under build/layout, `make extract` extracts it and joins its fingers, and `make layout-png` writes doc/spalm_core_layout.png, the committed picture of the layout, from the same script. `make datasheet RUN="CI run of commit X"` writes doc/datasheet.md and its plots from the sign-off run left in build/signoff (it was run in the CI clone of commit ef3ea6e). `make check` took 449 s on this 8-core machine in the CI run above, against an aim of 30 minutes.

The tools needed are ngspice 45, the SKY130A kit under $PDK_ROOT, Magic and netgen, OpenVAF, Python 3.11 with numpy, pytest, matplotlib and the klayout module (installed by `make setup`; $PYTHON_EXE is used for the layout where it is set), GNU make and patch (installed by .ci/run), and `signoff`, the project's sign-off command. The specification names numpy and scipy for the measurements; the code needs numpy only, so scipy is not installed.

Only a run whose last line is SIGNOFF PASS is signed off. The CI run ends in SIGNOFF PASS for signoff/spalm.toml and for signoff/spalm_core.toml.

## Documents

- doc/datasheet.md: the datasheet, with its plots (doc/datasheet_*.png), generated by `make datasheet` from the CI run.
- doc/design_review.rst: the review findings and the run or test that covers each.
- doc/failure_log.rst: design failures met so far, with cause and fix.
- doc/spalm_core_layout.png: the drawn core, written by `make layout-png`.
