# Spalm

Spalm is a 2.5 GHz LC voltage-controlled oscillator for SKY130, the clock source of a serializer and clock-recovery PLL. It covers 2.45 to 2.55 GHz for a tune input of 0.2 to 1.2 V. The kit has no characterised varactor, so the tank is tuned by the Miller capacitance of a differential pair with an inductive-resistive load, whose transconductance the tune current sets. A power-down pin turns every current of the IP off, and an internal ready delay makes every start a settled one. There is no trim.

```
 pd, en --> [spalm_ready: ready delay, run = en and ready, fast-settle hold]
                 | pdi, pdb, run, runb, settle, settleb (to every block)
                      ifold                          vbm (Miller gate bias)
 ibias --> [spalm_bias] ---> [spalm_v2i] <-- vtune       |
              |  itail, ibuf        | itune               v
              v                     v                  Cc (MIM)
 run --> [spalm_core: XCP + filtered tail + parked tail | Miller pair + 4:5 tail mirror + Cf + res_high_po] <--> lp/ln/lc  Miller coil
                   tp/tn  <-->  tank coil
                     |
                     +--> [spalm_buffer] --> cap_mim_m3_1 --> outp/outn --> 100 ohm
```

| Block | File | Contents |
|---|---|---|
| spalm | spice/spalm.sp | top level: the blocks, both coils (8.75 nH tank, 9 nH Miller, Q 10, with a drawn coil's capacitance as parameters for the real-use bench), route estimates outside the core, wiring estimates for the blocks not drawn |
| spalm_ready | spice/spalm_ready.sp | pd buffers pdi and pdb, the ready delay (2 Mohm res_high_po into 1.8 pF MIM from pdb, a Schmitt trigger near 0.8 vdd), run = en and ready and pd low (one NAND3 and the run and runb drivers), the fast-settle hold (250 kohm into 0.45 pF), re-armed at once by en falling or pd rising |
| spalm_core | spice/spalm_core.sp, drawn by layout/spalm_core.py | cross-coupled nfet_01v8 pair, its 3.5 mA tail with a filtered gate and degeneration, a series switch between the pair and its tail, an lvt nfet from vdd that carries the tail current in standby, a native fast-settle switch across the tail gate's filter, a Miller pair with Cc, Cf and res_high_po loads, a 43 ohm resistor to the Miller coil's centre tap, a degenerated lvt 4:5 Miller tail mirror from itune with a run switch |
| spalm_v2i | spice/spalm_v2i.sp | degenerated stack of two nfet_03v3_nvt with a capacitive degeneration, folded into ifold, pfet_01v8_lvt common-gate output to itune, an unfiltered fold-node bias that follows vtune with a filtered floor, a series pd switch in every path from vdd, the native's included |
| spalm_buffer | spice/spalm_buffer.sp | degenerated nfet_01v8 pair, res_high_po loads, 3 mA tail with a filtered mirror gate and its fast-settle switches, run switch, 5 pF MIM output coupling |
| spalm_bias | spice/spalm_bias.sp | ibias diode, PMOS turn-around to itail and ibuf, ifold from a replica of the transconductor, vbm from a replica of the Miller device, pd switches that put every mirror gate and vbm at its off rail, fast-settle switches across the filters, and a slew detector that speeds the ifold gate's settling |
| spalm_coil | spice/spalm_coil.sp | centre-tapped lumped coil, two halves with the series resistance for Q 10 at 2.5 GHz, and cturn across each half and cground from each end to vss (zero in the specification's rows) |

Spalm has no feedback amplifier and no self-biased block (ibias comes from the bench), so no stability or bias start-up row applies.

## Pins

The port order of spalm is vdd vss ibias en pd vtune outp outn tp tn, and the model's is the same less tp and tn.

| Pin | Function |
|---|---|
| vdd, vss | supply, 1.62 to 1.98 V |
| ibias | 100 uA reference, sunk. It may stay on in power-down; its own current is not counted there. |
| en | high lets the oscillation run once ready is high. Low stops the oscillation only (standby): the bias, the V2I and the filtered gates stay on, with their fast-settle switches closed, so the oscillator starts within about 3 ns of en rising. |
| pd | high for power-down: every current of the IP off, vbm and every mirror gate at its off rail. ready rises a fixed delay (about 6 us at tt) after pd falls or the supply comes up, and falls at once with pd. |
| vtune | 0.2 to 1.2 V, frequency rises with vtune. 0.80 pF at tt, the native gates of the V2I: the model's c_tune, fitted from the model bench's transfer run of the IP with the extracted core, in the CI run below. |
| outp, outn | AC-coupled differential output for a 100 ohm load |
| tp, tn | tank nodes, brought out for the start-up bench's kick and left open in use |

en and pd are CMOS inputs referred to vdd and vss.

## Modes

| pd | en | Mode | What runs | Supply current or power, tt / slow_cold / fast_hot | Leaving it |
|---|---|---|---|---|---|
| high | either | power-down | nothing | 0.0083 / 0.0001 / 6.4721 uA, the largest of en high and low and vtune 0.2 and 1.2 V | pd low: ready after 6.13 / 7.85 / 5.31 us, then the oscillation starts if en is high |
| low | low | standby | bias, V2I and filtered gates, fast-settle switches closed | 7.34 / 6.65 / 8.12 mA | en high: 90% of the tank amplitude after 2.08 / 2.28 / 2.14 ns |
| low | high | run | everything | 25.64 / 21.10 / 30.84 mW, the largest over the tune points | en low: the tank below 5% of its amplitude after 1.23 / 1.41 / 1.40 ns |

The power-down current is from a transient of the modes bench, the standby current from the modes bench, the run power from the tune bench, and the times from the wake and startup benches, all with the extracted core, in the CI run below.

### Power-up and wake

Inside, the oscillation runs on en and ready. ready comes from an RC timer that pdb charges, so it rises a fixed delay after pd falls or after the supply comes up, and it falls at once with pd. While the oscillation is not running, and for a hold after it starts, switches across every filter resistor of 100 kohm or more are closed, so each filtered gate settles through its diode in microseconds; en falling or pd rising closes them again at once. A supply ramp of up to 10 us with pd low and en tied high therefore ends in a settled start with no sequencing, and so does any order of pd and en edges. The cross-coupled tail no longer kicks its filtered gate when the oscillation starts: in standby a series switch cuts the pair from its tail, and an lvt nfet from vdd carries the tail current instead and holds the tail's drain within 25 mV of its running average, so the drain does not step at release.

## Results

Every figure below is from the CI run of commit 8125bbe (`.ci/run` on a clean clone with an empty HOME, `signoff run` of signoff/spalm.toml and signoff/spalm_core.toml, reports in build/signoff/spalm/ and build/signoff/spalm_core/), unless a row says otherwise. The phase-noise figures (the phase_noise row, its stretch row, the estimate's terms, the loaded Q at the carrier and the planted unfiltered fold gate) are from the CI run of commit 0f78375, whose circuits and benches are those of 8125bbe and whose model bench takes the Leeson term's capacitance at the carrier. doc/datasheet.md holds the figures of the CI run of 0f78375 as minimum, typical and maximum, with its plots, and differs from the datasheet of 8125bbe in the phase-noise figures only. The core is the extracted layout (Magic, capacitance only, its parallel fingers joined), and the control block, bias, V2I, buffer and coils are schematics, which signoff's report calls "met on the schematic" because they are not drawn.

### Specification rows

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| band_low, lowest frequency (GHz) | at most 2.45 | 2.352 | 2.297 | 2.366 | met |
| band_high, highest frequency (GHz) | at least 2.55 | 2.838 | 3.160 | 2.683 | met |
| tune_ratio, fmax/fmin | at least 1.15 at tt | 1.207 | | | met |
| tune_sign, off-sign 0.1 V steps | at most 0 | 0 | 0 | 0 | met |
| buffer_swing, smallest peak differential output (mV) | at least 100 | 141.6 | 132.2 | 152.3 | met |
| power, largest supply power (mW) | at most 30 at tt | 25.64 | | | met |
| function_typical and function_corners, silent tune points | at most 0 | 0 | 0 | 0 | met |
| startup, t90 after enable (ns) | at most 50 | 2.08 | 2.28 | 2.14 | met |
| startup_mismatch, slowest of 20 samples at tt (ns) | at most 50 | 2.30 | | | met |
| core_startup, the drawn core alone (ns) | at most 50 | 2.09 | 2.32 | 2.11 | met |
| phase_noise, estimate at 1 MHz, mid-band (dBc/Hz) | at most -105 at tt | -105.8 | | | met |
| model_agreement, model's mid-band frequency error (%) | at most 1.5 | 0.038 | 0.028 | 0.013 | met |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_hot (ff, 1.98 V, 105 C, res and cap low). core_startup is the one row of signoff/spalm_core.toml, which also passes zero DRC errors in the kit's KLayout deck and in Magic and an LVS match in netgen. Of the stretch rows, the 2.40 to 2.60 GHz band is met at every corner and the -110 dBc/Hz phase noise is missed (-105.8 dBc/Hz).

### The project's own rows

These hold the specification's limits in the IP's other modes and in real use. None of them changes a row of the specification.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| v2i_monotonic, smallest itune fall per 0.1 V (uA) | at least 10 | 212.9 | 187.4 | 236.3 | met |
| v2i_headroom, smallest itune, ifold less the native's current (uA) | at least 20 | 325.1 | 204.0 | 476.1 | met |
| v2i_saturation, smallest fold-device margin (mV) | at least 25 | 94.8 | 90.8 | 78.4 | met |
| pd_current_tt, power-down current at tt (uA) | at most 1 at tt | 0.0083 | | | met |
| pd_current, power-down current (uA) | at most 20 | 0.0083 | 0.0001 | 6.4721 | met |
| wake, pd falling to ready, en high (us) | at most 10 | 6.13 | 7.85 | 5.31 | met |
| wake_frequency, 200 to 250 ns after the start, against the en-high reference (ppm) | at most 500 in size | 2 | 55 | 3 | met |
| powerup, ramp start to the oscillation's start (us) | at most 20 | 12.41 | 14.40 | 11.63 | met |
| powerup_frequency, as wake_frequency (ppm) | at most 500 in size | 2 | 55 | 3 | met |
| enable_step, largest 50 ns window error after en rises from a settled standby (ppm) | at most 500 in size | -16 | 76 | 3 | met |
| hold, en rising to the fast-settle switches opening (ns) | at most 500 | 240 | 317 | 185 | met |
| tune_flatness, tuning-gain error from 100 Hz to 2 MHz, worst of vtune 0.2, 0.7, 1.1 and 1.2 V (%) | at most 2 | 0.97 | 1.65 | 1.02 | met |
| real_band_low, lowest frequency, reference 90 uA (GHz) | at most 2.45 | 2.287 | 2.224 | 2.314 | met |
| real_band_low, reference 110 uA (GHz) | at most 2.45 | 2.313 | 2.276 | 2.294 | met |
| real_band_high, highest frequency, reference 90 uA (GHz) | at least 2.55 | 2.809 | 3.235 | 2.640 | met |
| real_band_high, reference 110 uA (GHz) | at least 2.55 | 2.737 | 3.061 | 2.573 | met |
| real_buffer_swing, smallest output, reference 90 uA (mV) | at least 100 | 117.3 | 108.9 | 125.0 | met |
| real_buffer_swing, reference 110 uA (mV) | at least 100 | 143.2 | 132.3 | 151.3 | met |

The v2i rows are on the schematic of spalm_bias and spalm_v2i (v2i bench), the power-down rows on a transient of the whole IP (modes bench), the wake rows on the wake bench against a run held enabled at vtune 0.7 V, and the flatness row on an AC run of the tune path from the vtune pin to the Miller tail current (flatness bench), with the fast-settle switches open. The margins bench runs the band-end tune points with 15 fF across each coil half, 40 fF from each coil end to vss and 0.5 pF on each output beside its 50 ohm.

The planted faults, each a patch that signoff's faults check applies to a copy of the project, are caught in the same run: a V2I degeneration drawn 1 um long fails v2i_monotonic (0.00 uA at slow_cold), the gate of the power-down switch of the V2I's native followers wired to vss instead of pd leaves the followers drawing current and fails pd_current (212 uA at fast_hot), the fold device's gate wired to the replica's unfiltered diode node fails phase_noise (-98.3 dBc/Hz at tt), and a layout script whose cross-coupling strap misses the gate bars fails lvs in signoff/spalm_core.toml.

With the reference at 80 and 120 uA, the same bench's figures are stated and judged by the stretch rows real_band_low_wide, real_band_high_wide and real_buffer_swing_wide, which gate nothing:

| Figure | tt | slow_cold | fast_hot | Stretch limit |
|---|---|---|---|---|
| lowest frequency, reference 80 uA (GHz) | 2.266 | 2.193 | 2.315 | at most 2.45 |
| lowest frequency, reference 120 uA (GHz) | 2.315 | 2.297 | 2.279 | at most 2.45 |
| highest frequency, reference 80 uA (GHz) | 2.867 | 3.344 | 2.672 | at least 2.55 |
| highest frequency, reference 120 uA (GHz) | 2.709 | 3.004 | 2.535 | at least 2.55 |
| smallest output, reference 80 uA (mV) | 104.2 | 97.7 | 111.5 | at least 100 |
| smallest output, reference 120 uA (mV) | 155.8 | 144.1 | 163.4 | at least 100 |

Two of these miss their stretch limit: the band top at fast_hot with the reference at 120 uA (2.535 GHz) and the output at slow_cold with 80 uA (97.7 mV). signoff prints both among its notes, and neither gates the run.

### Stated figures of the wake bench

Judged by no row, from the same run's wake bench, extracted core:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| en rising 1 us after pd falls: frequency 200 to 250 ns after the start (ppm) | 2 | 53 | 3 |
| 20 ns en-low pulse while running: largest 50 ns window error after it (ppm) | 14 | 94 | 1 |
| ready rising to the oscillation's start (ns) | 1.72 | 2.14 | 1.74 |
| power-up, ramp start to ready (us) | 12.40 | 14.40 | 11.63 |
| cross-coupled tail gate xg off its operating point when ready rises (mV) | 0.00 | -4.06 | 0.00 |
| PMOS turn-around gate ntf off its operating point (mV) | 0.00 | 0.00 | 0.00 |
| Miller gate bias vbm off its operating point (mV) | 0.00 | -0.03 | 0.00 |
| ifold gate npf off its operating point (mV) | 0.00 | 0.25 | 0.00 |
| V2I floor nflf off its operating point (mV) | 0.00 | 0.13 | 0.00 |
| buffer tail gate off its operating point (mV) | 0.00 | 1.94 | 0.00 |

### Designer's figures

From the same run's tune bench, extracted core:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| tank amplitude, peak differential at 0.2 / 0.7 / 1.2 V (mV) | 853 / 804 / 742 | 662 / 645 / 661 | 1051 / 991 / 904 |
| loaded Q at the small-signal resonance, vtune 0.2 / 1.2 V | 3.50 / 2.05 | 2.61 / 1.40 | 4.84 / 2.96 |
| small-signal loop gain at vtune 0.2 / 1.2 V | 3.99 / 3.54 | 3.27 / 3.25 | 4.77 / 3.83 |
| Miller tail headroom, Vds less Vdsat at the source's trough, smallest (mV) | 121 | 124 | 114 |
| cross-coupled tail headroom, smallest (mV) | 503 | 307 | 698 |
| largest Vds / Vgs / Vgd of any core or buffer device over the tune points and the pd and en edges (mV) | 1602 / 1749 / 1820 | 1374 / 1570 / 1655 | 1782 / 1929 / 1993 |

Over the tune points alone the largest Vds is the Miller pair's (xm3) and the largest Vgs and Vgd are the Miller tail's run switch xsm's: 1574, 1344 and 1326 mV at tt, 1374, 1201 and 1179 mV at slow_cold, and 1724, 1490 and 1468 mV at fast_hot. The tune bench's edge run adds the pd and en edges, leaving out a device that only vdd itself lies across but counting any ringing past the rails. There the largest Vds is the Miller pair's, the largest Vgs the buffer's fast-settle switch xsettlen and the largest Vgd the core's parking device xpark, whose drain is on vdd and whose gate is runb: at fast_hot runb rings about 13 mV below vss as the oscillation starts, so xpark sees 1993 mV, 43 mV beyond the 1.95 V range of the 1.8 V models, of which 30 mV is the 1.98 V supply itself.

In the same run's 20 mismatch samples at tt, the mid-band frequency of each sample's reference run (startup bench) lies between 2.4838 and 2.4934 GHz, with a standard deviation of 3.0 MHz, and t90 between 1.89 and 2.30 ns. The startup bench's 5 ps step reads every frequency about 420 ppm below the tune bench's 2 ps runs.

The bias currents at vtune = 0.7 V, from the operating point of the same run's tune bench (en high, extracted core), in uA:

| Corner | itail | ibuf | ifold | itune | cross-coupled tail | Miller tail | buffer tail |
|---|---|---|---|---|---|---|---|
| tt | 100.5 | 101.6 | 3206 | 1654 | 3505 | 2022 | 3280 |
| slow_cold | 96.4 | 98.0 | 2762 | 1473 | 3348 | 1793 | 3090 |
| fast_hot | 103.8 | 104.5 | 3748 | 1878 | 3634 | 2299 | 3432 |

The Miller tail runs from 3409 uA at vtune = 0.2 V to 403 uA at 1.2 V at tt.

### Phase-noise estimate

The model bench (`make noise`) runs .noise of the whole IP at its operating point at vtune = 0.7 V, with the fast-settle switches open, at 10 kHz, 100 kHz, 1 MHz and 10 MHz. The core's term is Leeson's formula with the .noise current across the tank and the loaded Q at the carrier. That Q takes the capacitance that resonates the tank coil at the carrier and the loss at the tank's small-signal resonance, which the limiting Miller pair leaves well below the carrier (2.03 against 2.49 GHz at tt, in the admittance sweep of the CI run of 0f78375). The tune path's term is narrow-band FM of the Miller tail current through the Verilog-A model's own tuning gain, at the same corner. The cross-coupled tail current, the buffer tail current and the Miller gate bias with its gate resistors each move the frequency through a sensitivity that the bench measures on the core and buffer alone, fed with bench currents about the operating point. The figure is an estimate, not a periodic noise analysis. From the CI run of 0f78375, extracted core, in dBc/Hz at 1 MHz:

| Term | tt | slow_cold | fast_hot |
|---|---|---|---|
| core, Leeson with the loaded Q at the carrier | -107.5 | -106.0 | -109.2 |
| tune path | -111.4 | -108.8 | -113.5 |
| cross-coupled tail | -120.2 | -117.3 | -164.6 |
| buffer tail | -132.2 | -134.5 | -128.8 |
| Miller gate bias | -146.8 | -144.5 | -142.0 |
| sum (the row is judged at tt) | -105.8 | -104.0 | -107.8 |
| bench resistors in the tune path, beside the figure | -119.3 | -116.9 | -121.3 |

At tt the tank's noise factor from .noise is 8.6, the loaded Q at the carrier 2.60, and the model's tuning gain is 381 MHz/V against vtune. The terms at the other offsets are in doc/datasheet.md, and the resizing after the first landing's estimate of -88.6 dBc/Hz is in doc/failure_log.rst.

### Behavioural model

model/spalm.va is a Verilog-A model with the IP's pins but the tank nodes, compiled by OpenVAF (`make model`) and loaded by every simulation of signoff/spalm.toml. It integrates the phase with ddt on an internal node and drives a differential sine through the buffer's output impedance. Its tuning curve is the V2I's cubic itune(vtune) followed by 1/f^2 as a cubic in sqrt(itune). en and an internal ready gate its swing with the measured start-up time; ready comes from a timer that fills while pd is low and rises t_ready after pd falls, and vdd draws the run, standby and power-down currents. The model bench fits it at each corner from runs of its own at that corner, none of them at vtune = 0.7 V: a DC sweep of vtune through the IP, the core and buffer fed with bench currents at four tune currents, an AC run of the buffer, and a power-down run and a wake with en low of the whole IP. It then runs the model and the whole IP, with the extracted core, at vtune = 0.7 V, in the same run:

| Corner | whole IP (GHz) | model (GHz) | error (%) | model's gain (MHz/V) | pd falling to ready, model (us) | power-down current, model (uA) |
|---|---|---|---|---|---|---|
| tt | 2.48995 | 2.49089 | 0.038 | 381 | 6.11 | 0.0083 |
| slow_cold | 2.49300 | 2.49231 | 0.028 | 571 | 7.84 | 0.0001 |
| fast_hot | 2.46935 | 2.46904 | 0.013 | 273 | 5.30 | 6.4721 |

The model has no noise, continues along the end slope outside 0.2 to 1.2 V, and leaves out how the IP's frequency settles after a start (the wake figures above). doc/datasheet.md lists its parameters at each corner.

### Tune path

The DC sweep of spalm_bias and spalm_v2i (`make v2i-sweep`, the same run's v2i bench, schematic) and the AC run of the flatness bench (the same run, extracted core, whose Miller tail mirror it includes):

| Corner | itune at 0.2 V (uA) | itune at 1.2 V (uA) | smallest fall per 0.1 V (uA) | ifold (uA) | smallest saturation margin (mV) | itune noise at 1 MHz (pA/rtHz) | gain error to 2 MHz at 0.2 / 0.7 / 1.1 / 1.2 V (%) | -3 dB at 1.2 V (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 2842 | 325 | 212.9 | 3206 | 95 | 16.5 | 0.46 / 0.62 / 0.97 / 0.88 | 155 |
| slow_cold | 2575 | 204 | 187.4 | 2762 | 91 | 14.1 | 0.33 / 1.23 / 1.65 / 1.21 | 120 |
| fast_hot | 3159 | 476 | 236.3 | 3748 | 78 | 19.3 | 0.94 / 0.51 / 0.50 / 1.02 | 174 |

### Crossings

The crossings of the specification's ranges that the CI corners leave out ran once outside CI, at commit 8331986, whose circuits, benches and models are those of the CI run: one `signoff sim benches/crossings.toml` of the benches that `make crossings` runs (v2i, buffer, modes, startup, tune with every tune point, wake and flatness) at all seven crossings, on 8 cores, with the extracted core and no mismatch samples. `make crossings` keeps each bench's logs in build/crossings/.

| Crossing | f at 0.2 V (GHz) | f at 1.2 V (GHz) | fmax/fmin | off-sign steps | smallest output (mV) | largest Vds (mV) | Miller tail headroom (mV) | t90 (ns) | V2I smallest step (uA) | V2I smallest margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 105 C | 2.367 | 2.842 | 1.201 | 0 | 134.6 | 1428 | 50 | 2.47 | 194.1 | 45 |
| ff, 1.62 V, 105 C | 2.342 | 2.789 | 1.191 | 0 | 140.3 | 1429 | 91 | 2.35 | 204.4 | 29 |
| ff, 1.98 V, -40 C | 2.333 | 2.846 | 1.220 | 0 | 148.5 | 1798 | 216 | 1.73 | 228.6 | 127 |
| tt, res and cap high | 2.298 | 3.002 | 1.307 | 0 | 140.1 | 1594 | 141 | 2.18 | 192.2 | 103 |
| tt, res and cap low | 2.394 | 2.761 | 1.153 | 0 | 144.1 | 1674 | 110 | 1.98 | 240.5 | 85 |
| ss, 1.62 V, -40 C, res and cap low | 2.416 | 2.825 | 1.169 | 0 | 135.3 | 1532 | 102 | 2.09 | 233.3 | 100 |
| ff, 1.62 V, 105 C, res and cap high | 2.298 | 2.929 | 1.274 | 0 | 137.5 | 1427 | 114 | 2.49 | 185.3 | 40 |

| Crossing | power-down current (uA) | standby (mA) | pd falling to ready (us) | wake error (ppm) | power-up (us) | power-up error (ppm) | enable step (ppm) | hold (ns) | gain error to 2 MHz (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 105 C | 0.073 | 7.15 | 6.56 | 27 | 12.82 | 25 | 26 | 252 | 1.62 |
| ff, 1.62 V, 105 C | 3.269 | 7.38 | 6.64 | 18 | 12.73 | 18 | 19 | 234 | 2.71 |
| ff, 1.98 V, -40 C | 0.003 | 7.47 | 6.28 | -5 | 12.57 | -4 | -38 | 242 | 1.19 |
| tt, res and cap high | 0.008 | 7.01 | 7.78 | 24 | 13.92 | 22 | 30 | 303 | 1.66 |
| tt, res and cap low | 0.008 | 7.79 | 4.63 | -2 | 11.13 | -3 | -4 | 184 | 1.37 |
| ss, 1.62 V, -40 C, res and cap low | 0.000 | 7.41 | 4.73 | 10 | 10.69 | 9 | 9 | 192 | 2.64 |
| ff, 1.62 V, 105 C, res and cap high | 3.269 | 7.05 | 8.46 | 38 | 14.39 | 37 | 51 | 297 | 3.28 |

Every crossing meets the band, tune-sign, buffer-swing and start-up limits and the project's V2I, power-down, wake, power-up, enable-step and hold rows. fmax/fmin, which the specification sets at typical only, is 1.153 at tt with res and cap low, against its 1.15. The smallest Miller tail headroom is 50 mV at ss, 1.62 V, 105 C, and the smallest V2I saturation margin 29 mV at ff, 1.62 V, 105 C (limit 25). Two figures miss, and both stand in signoff/pending: the tuning-gain error to 2 MHz exceeds the 2% of tune_flatness at ff, 1.62 V, 105 C (2.71%), there with res and cap high (3.28%) and at ss, 1.62 V, -40 C with res and cap low (2.64%), and at that last crossing the band's bottom, 2.416 GHz, lies above the stretch band's 2.40 GHz, which signoff judges at the CI corners only.

## Open items

signoff/pending, which CI prints, holds no binding row and no row of the project's own at the CI corners. It lists two misses at the crossings (above): the tune path's flatness at three of them, which three recorded attempts in doc/failure_log.rst did not bring under 2% without breaking v2i_saturation there, and the stretch band's bottom at one. The three stretch rows that the CI run misses (phase_noise_stretch, real_band_high_wide and real_buffer_swing_wide, with their figures above) are printed among signoff's notes and gate nothing. The rest of the IP is not drawn yet: spalm_v2i, spalm_bias, spalm_buffer and spalm_ready are schematics with wiring estimates.

## Running it

On a fresh machine with the tools below, from the repository root:

```
make tune     # installs the Python packages, draws and extracts the core, then the tune sweep at typical
make check    # installs, then the pytest cases and the whole sign-off run of both configurations (what .ci/run calls)
```

`make model` compiles the Verilog-A model into build/model/spalm.osdi, which every other target needs. `make startup` runs the start-up bench at typical, `make noise` the model bench (model fit, agreement and phase-noise estimate), `make modes` the power-down bench, `make wake` the wake, power-up and enable-step bench, `make margins` the real-use bench with the reference at 90 and 110 uA, `make flatness` the tuning-gain flatness, each at typical, `make core` the drawn core's own start-up bench, `make v2i-sweep` the V2I transfer at the three CI corners, and `make crossings` each block's bench at the crossings (`make -j7 crossings` runs the benches side by side). `make layout` draws the core's GDS under build/layout, `make extract` extracts it and joins its fingers, and `make layout-png` writes doc/spalm_core_layout.png from the same script. `make datasheet RUN="CI run of commit X"` writes doc/datasheet.md and its plots from the sign-off run left in build/signoff. In the CI run of commit 0f78375, `make check` took 1495 s on this 8-core machine (the whole of `.ci/run`, 1498 s), against an aim of 30 minutes.

The tools needed are ngspice 45, the SKY130A kit under $PDK_ROOT, Magic and netgen, OpenVAF, Python 3.11 with numpy, pytest, matplotlib and the klayout module (installed by `make setup`; $PYTHON_EXE is used for the layout where it is set), GNU make and patch (installed by .ci/run), and `signoff`, the project's sign-off command. The specification names numpy and scipy for the measurements; the code needs numpy only, so scipy is not installed.

Only a run whose last line is SIGNOFF PASS is signed off. The CI run of commit 0f78375, on a clean clone with an empty HOME, ends in SIGNOFF PASS for signoff/spalm.toml and for signoff/spalm_core.toml.

## Documents

- doc/datasheet.md: the datasheet, with its plots (doc/datasheet_*.png), generated by `make datasheet` from the CI run.
- doc/design_review.rst: the review findings and the run or test that covers each.
- doc/failure_log.rst: design failures met so far, with cause and fix.
- doc/spalm_core_layout.png: the drawn core, written by `make layout-png`.
