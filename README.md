# Spalm

Spalm is a 2.5 GHz LC voltage-controlled oscillator for SKY130, the clock source of a serializer and clock-recovery PLL. It covers 2.45 to 2.55 GHz for a tune input of 0.2 to 1.2 V. The kit has no characterised varactor, so the tank is tuned by the Miller capacitance of a differential pair with an inductive-resistive load, whose transconductance the tune current sets. There is no logic and no trim.

```
                      ifold                          vbm (Miller gate bias)
 ibias --> [spalm_bias] ---> [spalm_v2i] <-- vtune       |
              |  itail, ibuf        | itune               v
              v                     v                  Cc (MIM)
 en ---> [spalm_core: XCP + tail mirror | Miller pair + tail mirror + Cf + res_high_po] <--> lp/ln  Miller coil
                   tp/tn  <-->  tank coil
                     |
                     +--> [spalm_buffer] --> cap_mim_m3_1 --> outp/outn --> 100 ohm
```

| Block | File | Contents |
|---|---|---|
| spalm | spice/spalm.sp | top level: the blocks, both coils (8.8 nH tank, 9 nH Miller, Q 10), wiring estimates per block |
| spalm_core | spice/spalm_core.sp | cross-coupled nfet_01v8 pair with its tail mirror (2.5 mA), Miller pair with Cc, Cf, res_high_po loads and a 1:2.5 tail mirror from itune, enable switches in both tail legs |
| spalm_v2i | spice/spalm_v2i.sp | degenerated nfet_03v3_nvt transconductor folded into ifold, pfet_01v8_lvt common-gate output to itune |
| spalm_buffer | spice/spalm_buffer.sp | degenerated nfet_01v8 pair, res_high_po loads, 3 mA tail with enable switch, 5 pF MIM output coupling |
| spalm_bias | spice/spalm_bias.sp | ibias diode, PMOS turn-around to itail and ibuf, ifold from a replica of the transconductor, vbm from a replica of the Miller device |
| spalm_coil | spice/spalm_coil.sp | centre-tapped lumped coil, two halves with the series resistance for Q 10 at 2.5 GHz |

The pins of the top level are vdd, vss, ibias (100 uA sunk), en (high enables), vtune, outp and outn. The tank pins tp and tn are brought out for the start-up bench's kick and are left open in use. Frequency rises with vtune.

## Results

Every figure below is from the schematic (no layout is drawn yet) and comes from the CI run of commit 0e74f75 (`.ci/run` on a clean clone with an empty HOME, `signoff run signoff/spalm.toml`, report in build/signoff/spalm/). Rows are the specification's; v2i_monotonic and v2i_headroom are the project's own.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| band_low, lowest frequency (GHz) | at most 2.45 | 2.319 | 2.255 | 2.405 | met |
| band_high, highest frequency (GHz) | at least 2.55 | 2.795 | 3.013 | 2.714 | met |
| tune_ratio, fmax/fmin | at least 1.15 at tt | 1.205 | | | met |
| tune_sign, off-sign 0.1 V steps | at most 0 | 0 | 0 | 0 | met |
| buffer_swing, smallest peak differential output (mV) | at least 100 | 118.8 | 107.7 | 126.3 | met |
| power, largest supply power (mW) | at most 30 at tt | 20.43 | | | met |
| function_typical and function_corners, silent tune points | at most 0 | 0 | 0 | 0 | met |
| startup, t90 after enable (ns) | at most 50 | 1.87 | 1.86 | 2.00 | met |
| startup_mismatch, slowest of 20 samples at tt (ns) | at most 50 | 1.98 | | | met |
| phase_noise (dBc/Hz) | at most -105 | | | | open: the model is not built |
| model_agreement (%) | at most 1.5 | | | | open: the model is not built |
| v2i_monotonic, smallest itune fall per 0.1 V (uA) | at least 10 | 111.5 | 96.8 | 121.9 | met |
| v2i_headroom, ifold less the native's peak (uA) | at least 20 | 161.8 | 88.0 | 263.2 | met |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_hot (ff, 1.98 V, 105 C, res and cap low). Of the stretch rows, the 2.40 GHz band bottom is missed at fast_hot (2.405 GHz) and the 2.60 GHz band top is met at every corner. Everything not met is listed in signoff/pending, which CI prints.

### Tune path

The DC sweep of spalm_bias and spalm_v2i (`make v2i-sweep`, schematic, the same CI run's v2i bench) shows itune falling at every step from 0.2 to 1.2 V at each CI corner:

| Corner | itune at 0.2 V (uA) | itune at 1.2 V (uA) | smallest fall per 0.1 V (uA) | ifold (uA) | itail, ibuf (uA) |
|---|---|---|---|---|---|
| tt | 1421 | 162 | 111.5 | 1679 | 101.2, 101.6 |
| slow_cold | 1244 | 88 | 96.8 | 1418 | 97.6, 98.0 |
| fast_hot | 1602 | 263 | 121.9 | 1974 | 104.1, 104.5 |

The bias currents at vtune = 0.7 V, from the operating point of the same run's tune bench (schematic, en high):

| Corner | itail | ibuf | ifold | itune | XCP tail | Miller tail | buffer tail |
|---|---|---|---|---|---|---|---|
| tt | 101.2 | 101.6 | 1679 | 809 | 2563 | 1961 | 2991 |
| slow_cold | 97.6 | 98.0 | 1418 | 690 | 2461 | 1668 | 2821 |
| fast_hot | 104.1 | 104.5 | 1974 | 936 | 2643 | 2264 | 3129 |

All in uA. The Miller tail runs from 3387 uA at vtune = 0.2 V to 398 uA at 1.2 V at tt.

The tune-path noise referred to vtune at 1 MHz (`make noise` at commit 80fe57d, schematic at tt, flicker included, bench resistors excluded) is 19.9 nV/rtHz against the plan's budget of 13 nV/rtHz. Most of it is the Miller tail mirror's input device. The figures are in doc/design_review.rst.

## Running it

On a fresh machine with the tools below, from the repository root:

```
make tune     # installs the Python packages, then the tune sweep at typical
make check    # installs, then the pytest cases and the whole sign-off run (what .ci/run calls)
```

`make startup` runs the start-up bench at typical, `make v2i-sweep` the V2I transfer at the three CI corners, and `make noise` the tune-path .noise at typical. `make check` took 507 s on this 8-core machine in the CI run above, against an aim of 30 minutes.

The tools needed are ngspice 45, the SKY130A kit under $PDK_ROOT, Python 3.11 with numpy and pytest (installed by `make setup`), GNU make and patch (installed by .ci/run), and `signoff`, the project's sign-off command. The specification names numpy and scipy for the measurements; the code so far needs numpy only, so scipy is not installed.

Only a run whose last line is SIGNOFF PASS is signed off. The CI run ends in SIGNOFF OPEN, because every failing row is on the pending list.

## Documents

- doc/design_review.rst: the review findings and the run or test that covers each.
- doc/failure_log.rst: design failures met so far, with cause and fix.
