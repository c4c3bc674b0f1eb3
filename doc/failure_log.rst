Failure log
===========

Each design failure met on the way, with its cause and fix. Figures come
from the simulations (scratch decks and `signoff sim` runs) made while
designing, at the corner named, on the schematic unless the entry says the
extracted core. They describe the design as it was then, and the README
holds the current figures.

Core and tank
-------------

Second oscillation mode at the band top
  With L1 = 5 nH, a 4.5 nH Miller coil half and little fixed tank
  capacitance, the core jumped to a 5.65 GHz mode at 0.1 mA of itune (tt).
  The Miller branch (Cf in series with R and L2, series resonant near
  4.3 GHz) turns inductive above the band and forms a second resonance
  with the tank's own capacitance, which the cross-coupled pair can drive.
  Fix: the band is set by a larger tank coil (8 nH) against the core's own
  capacitance, which puts the second mode far below the pair's reach. The
  tune bench's frequency at each point shows which mode runs.

Miller tail starved at slow_cold
  With vbm 0.6 V below vdd (1.02 V at slow_cold), the Miller pair's
  gate-source drop of about 0.9 V at ss and -40 C left the tail node at
  0.13 V, the tail mirror fell into triode and the Miller current came out
  25% short at the band bottom. Cause: a bias tied to the supply does not
  follow the NMOS threshold. Fix: the Miller pair was widened to 100 um and
  vbm is set from a replica of the Miller device at its peak current
  density plus a resistor drop, so the tail keeps about 0.3 V at every
  corner.

Floating buffer outputs in the benches
  The first tune and startup benches loaded outp and outn with 100 ohm
  between them only. Both pins are AC-coupled, so their DC level was
  undefined, the operating point was singular and ngspice fell back to a
  transient operating point. Fix: the receiver is two 50 ohm resistors to
  ground, which is the same 100 ohm differential load.

Output buffer
-------------

Buffer pair wired with the wrong pin order
  The first netlist gave the input pair's pins as drain, source, gate. The
  kit's order is drain, gate, source, bulk, so the pair was dead with zero
  tail current. Fix: the pin order.

Buffer output below target
  With 100 ohm loads, 43 ohm degeneration and a 32 um pair the output was
  96.8 mV at slow_cold and the band top (0.25 V a side at 2.72 GHz), below
  the specification's 100 mV. With 3 mA into 100 ohm the output cannot pass
  about 127 mV even when fully switched, and the narrow pair's overdrive
  (about 0.35 V with body effect) kept it from switching. Fix: 147 ohm
  loads, 32 ohm degeneration and a 48 um pair.

Benches and tools
-----------------

Scratch runs without the kit's compatibility mode
  Plain ngspice runs outside signoff gave 16% more tail current, because
  they lacked `set ngbehavior=hsa`, which signoff's runs set. Fix: a
  .spiceinit with that line in every scratch folder.

Start-up deck read an unsaved vector
  The startup deck took the supply from v(vdd) after a `save` list that
  did not hold it, so the enable pulse could not be built. Fix: the supply
  is read from the source's own dc parameter.

Band bottom too high at fast_hot
  With an 8 nH tank coil the fast_hot band bottom was 2.473 GHz, above the
  specification's 2.45 GHz, while slow_cold and tt had room. Cause: the
  MIM corner (cap low) and the faster devices at fast_hot lift the whole
  curve, and the Miller cell is weaker there (res low). Fix: the tank coil
  went to 8.8 nH, which puts the fast_hot bottom at 2.405 GHz and keeps the
  slow_cold top at 3.01 GHz.

Miller pair in triode and lopsided at slow_cold
  Lengthening the Miller tail mirror to 2 um (for flicker noise) raised its
  output current by about 15%, because the 0.5 um mirror had been losing
  current to its drain-voltage mismatch. At slow_cold and vtune = 0.2 V the
  drain then fell below the gate peak less a threshold on one side (margin
  -5 mV), that gate's top clipped, the gates' DC levels parted and the
  waveform went lopsided. Fix: the mirror ratio went from 1:3 to 1:2.5,
  which brought the margin back to +92 mV at slow_cold.

Bias and V2I
------------

Native transconductor too strong at the bottom of the range
  At L = 0.5 um the nfet_03v3_nvt passed 0.49 mA at vtune = 0.2 V (its
  threshold is about -0.15 V at short L), which would have needed 1.9 mA of
  ifold. Fix: L = 0.9 um, the longest binned length, which brings it to
  about 0.2 mA.

Fixed ifold missed the range at the resistor corners
  ifold as a plain 14x copy of ibias left 24% of the full itune at
  vtune = 1.2 V at slow_cold and 1.5% at fast_hot, because the resistor
  corner moves the native's current. Fix: ifold is set by a replica of the
  degenerated native, which gives 7.1%, 11.6% and 16.7%.

Replica native in triode at slow_cold
  A plain lvt diode on the replica's drain left it at 0.46 V, because the
  lvt threshold spans 0.21 to 0.67 V over the corners. Fix: a
  weak-inversion lvt level shift lifts the drain to about 1.0 V.

Common-gate device out of its window
  The common-gate device's gate from a plain divider put the fold node
  outside its working window at some corners, from the same lvt threshold
  spread. Fix: a level-shift diode at the device's own current density.
  Its flicker then added 3.1 nV/rtHz at vtune through the fold node's
  conductance, fixed by a 2 Mohm and 16 pF filter (0.36 nV/rtHz).

Common-gate device near triode
  At 200 um the common-gate device ran near triode and pushed the native
  into triode at vtune = 1.2 V, so the replica tracking was off by up to
  4.5%. Fix: 800 um, saturated at mid-band with 0.12 V of overdrive.

Tune points and start-up
------------------------

Tune points measured before they settled
  Each tune point started from a 0.4 V .ic step across the tank. The step
  left the Miller coupling capacitors charged away from their bias, and
  they recharged through the 20 kohm gate resistors over about 23 ns, so
  the frequency was still falling through the measured window (2.474 GHz
  reported at tt, vtune 0.7 V, against 2.429 GHz settled). Fix: each point
  starts from its own operating point with a 1 mA, 0.5 ns kick across the
  tank, and the measurement fails a point whose two window halves differ by
  more than 0.1%. The same design then read 2.2785, 2.4293 and 2.7675 GHz
  at tt from 10 ns on, equal to its 200 ns values.

Enable kick on the filtered cross-coupled tail gate
  With the enable switch in the tail's output leg, the 1120 um tail device
  sat in triode at zero current while en was low. At release its gate
  charge moved the filtered gate by 0.2 V (1.086 to 1.285 V at tt), the
  tail current rose by about half and the start settled 45 MHz above the
  enabled reference, recovering only with the filter's 88 us time constant.
  Fix: the switch is gone, and a pfet from vdd to the pair's common source,
  on while en is low, carries the tail current past the pair, so the tail
  device stays saturated. The gate now moves by 2 mV. The cost is the tail
  current while en is low, in the README's pin table.

Bypass too weak to stop the oscillation
  A 20/0.5 um bypass pfet left the pair's common source low enough for the
  pair to keep conducting with en low, and the tank swung 0.56 V peak
  differential (tt). Fix: 60/0.15 um, which holds the common source near
  vdd. The tune bench now fails when the tank swings with en low.

Slow Miller mirror gate
  A degenerated Miller tail mirror at L = 2 um put about 40 pF on the itune
  node, whose small-signal resistance at the band top is several kohm. The
  node recharged for tens of nanoseconds after the kick, and the band-top
  point drifted by 305 ppm (tt) and 0.19% at slow_cold, past the 0.1%
  limit. Fix: L = 1 um at the same W/L, with the degeneration setting most
  of the noise, which brought the drift under 20 ppm.

Phase noise
-----------

The estimate of the first landing's design, from the model bench at tt
mid-band, was -88.6 dBc/Hz: core -107.6, tune path -103.8, cross-coupled
tail -88.8, Miller gate bias -146.3 dBc/Hz. The attempts, each at tt on the
schematic unless marked:

Attempt 1, the tails as noise sources
  The cross-coupled tail's gate was filtered (2 Mohm, 25 pF MOS capacitor)
  and its output device made 800/2 um with 100 ohm of degeneration. The
  Miller tail mirror became degenerated lvt devices (2:5). Result -105.1
  dBc/Hz, with the tail at -118.8 and the tune path at -109.3. The core's
  Leeson term (-107.6, noise factor 7.7 from .noise at the operating point)
  was now the largest.

Attempt 2, a narrower pair with more tail current
  90 um pair devices with a 3.0 mA tail gave -104.8 dBc/Hz: the amplitude
  rose 12%, but the band moved up 100 MHz, the loaded Q fell with it and
  the core's term did not move. The fast_hot band bottom rose to
  2.466 GHz, past the specification's 2.45 GHz.

Attempt 3, swing within the Miller pair's voltage range
  The pair went back to 120 um and the tail to 3.5 mA. A 43 ohm resistor
  from vdd to the Miller coil's centre tap lowers the Miller drains in
  proportion to the Miller current, which keeps the pair's largest Vds at
  1.74 V at fast_hot instead of past 1.9 V. The Miller mirror went to
  L = 1 um. Result -106.5 dBc/Hz. The tank coil then went from 8.8 to
  9.5 nH to recentre the band (-107.4 dBc/Hz), and the V2I to twice its
  transconductance with a 4:5 Miller mirror (-108.3 dBc/Hz). On the
  extracted core, with the tank coil at 9.2 nH to keep the fast_hot band top
  above 2.55 GHz, the estimate is -107.4 dBc/Hz, which meets the
  specification's -105 dBc/Hz and the plan's -106 dBc/Hz target. The
  -110 dBc/Hz stretch row is missed, and the core's Leeson term (-109.5
  dBc/Hz) is its largest part.

Drawn core
----------

Extracted core too slow to simulate
  Magic writes each of the core's 401 transistor fingers as a device of its
  own, and the core bench's six transients took 25 minutes at tt (on a
  machine busy with other runs), which would have put the 20-sample
  mismatch run alone past the CI time aim. Fix: the
  extracted netlist's parallel fingers are joined into one device each
  (spalm/fingers.py, widths, junction areas and perimeters summed, wiring
  capacitors kept), and both configurations simulate that netlist. The
  start-up run takes 76 s, with t90 within 0.002 ns and frequencies within
  0.6 MHz of the unjoined netlist's.

Band top at fast_hot after extraction
  The extracted core carries about 130 fF on each tank node against the
  61 fF of the schematic's estimate, and the fast_hot band top fell to
  2.572 GHz, 0.9% above the specification's 2.55 GHz. Fix: the tank coil
  went from 9.5 to 9.2 nH, which puts it at 2.621 GHz.

V2I
---

Fold devices in triode at low supply and hot
  The fold node, set by a supply divider, left xpfold (0.23 V of
  degeneration) and the native at their saturation edge, and in triode at
  slow_cold and at the 1.62 V, 105 C crossings. A fold node that follows
  the native's source side fixed the CI corners, but with 0.31 V across
  the fold degeneration, chosen for noise, the three 1.62 V, 105 C crossings
  still read margins of -97 to -147 mV. Fix: xpfold three times wider and
  its degeneration halved (0.16 V at tt), which gives at least 43 mV at
  every corner and crossing for 16.7 pA/rtHz at itune (tt) against 13.1.

Power-down and fast settling
----------------------------

Ready and hold timers too slow at slow_cold
  The first spalm_ready had 2.5 Mohm and 1.8 pF in the ready timer and
  500 kohm and 0.45 pF in the hold. In a scratch deck of the block alone with
  estimated loads, ready came 9.8 us after pd fell at slow_cold, within
  0.2 us of the wake row, and the hold lasted 610 ns there, past the 500 ns
  row. Fix: 2 Mohm and 250 kohm, which give 5.3 to 7.9 us and 184 to 317 ns
  over the CI corners, while ready still waits until 11.6 us (fast_hot) to
  14.5 us (slow_cold) after a 10 us supply ramp begins.

Wake frequency from the truncation-controlled step
  The wake runs need long steps while the tank is quiet and short ones
  while it swings, so they cannot use the fixed 2 ps step of the tune
  bench. With ngspice's default truncation control the steps grew to about
  32 ps and the frequency came out 13,500 ppm below a 2 ps run (tt, a 40 ns
  scratch run); reltol=1e-4 alone left 1,700 ppm. Fix: every run of the wake
  bench uses reltol=1e-4 and trtol=1, which keeps the steps near 5 ps.
  Runs that share those settings agree within 1 ppm, though all sit about
  356 ppm below a 2 ps run, so every figure of the bench is taken against a
  reference made the same way.

Reference run enabled from its operating point
  The first wake bench took its en-high reference from a run enabled from
  its operating point and kicked, with the fast-settle switches open. The
  start of the oscillation moves the cross-coupled tail's drain and the
  Miller nodes, which kick the filtered gates, and with the switches open
  they keep that for tens of microseconds: the reference sat 386 ppm below
  the same IP 120 ns after an enable from standby, while the switches still
  held every filtered gate on its diode (tt, extracted core). Fix: the
  reference is that stretch of the enable-step run, which is where the
  gates settle after any time, since they carry no DC current.

ifold gate still far off 2 us after power-down
  With the 6 Mohm filter bypassed, the ifold gate (about 98 pF) was still
  pulled down only by the 8 uA of the level shift, so 2 us after pd fell
  ifold was 24% off at tt and 94% off at slow_cold. A first pull-down keyed
  on the replica's drain had too little drive at slow_cold. Fix: a detector
  copies the level-shift current, which stops while the gate sits above its
  operating point, and an inverter turns on a 150 uA pull-down while settle
  is high and pd low.

Power-down leakage at fast_hot
  The replica's power-down switch, an lvt device at L = 0.35 um, leaked
  1.7 uA at fast_hot, because the gate pull-up lifted its source almost to
  vdd; pulling the detector's output low in power-down then added 1.34 uA.
  Fix: L = 1 um, and a pull-up that holds the detector high instead. Both
  blocks then draw 0.55 uA at fast_hot with pd high.

Charge injection when settle falls
  An lvt pfet switch across the 500 kohm filter moved itail by up to 0.26%
  when it opened, into about 10 pF of gate. Fix: the filter capacitor grown
  to 20 pF, short regular switches and half-size dummies that take up the
  switch charge. An nfet pull-down on the ifold gate leaked 9 pA at
  fast_hot, which would have drifted itune by 0.05% after the switches
  open; balanced nfet and pfet switch widths bring the drift to 0.002%.

itune 0.48% off after the supply ramp
  At 10.5 us after a 10 us ramp of vdd and the reference, itune was still
  0.48% off at tt. The replica loop settles in about 0.2 us behind xprep's
  1 kohm degeneration, and the ifold gate's switch was 2.2 kohm. Fix: a
  wider switch there, a 4 um switch on vbm and the ifold gate capacitor cut
  from 27 to 19 pF, which leave 0.031%.

Replica switch in triode at slow_cold
  The replica's power-down switch as a pfet_01v8 at L = 0.25 um has a
  threshold of 1.07 to 1.14 V at slow_cold and dropped 0.88 V there, so the
  replica carried 77 uA instead of 136 uA and itune reached zero at vtune
  1.1 and 1.2 V. Fix: an lvt device.

Series switch of the cross-coupled tail
  The switch between the pair's common source and the tail, as a plain
  nfet of 200/0.15 um, dropped 162 to 240 mV at 3.5 mA and still 91 to
  148 mV at 800 um: its source sits at 0.75 to 1.2 V, where body effect
  leaves little gate drive. An lvt device at 0.15 um tracked best, but the
  kit's KLayout deck needs an lvt gate of 0.35 um or longer. Fix: lvt
  600/0.35 um (43 to 103 mV) with the parking device at lvt 300/0.35 um,
  whose drop follows the running pair within 25 mV over the corners.

Fast-settle switch of the cross-coupled tail gate
  A 2/0.15 um nfet across the 2 Mohm filter was 218 kohm at tt and off at
  slow_cold, and lvt was off there too, because xg at 1.14 V leaves 0.48 V
  of gate drive against a raised threshold. Fix: a native nfet_03v3_nvt,
  1.4 to 1.7 kohm at every corner with settle alone on its gate.

Band lower after the series switch
  With the switch between the pair and the tail, the band moved down by
  0.47% at the bottom and 0.26% at the top at tt (extracted core), and the
  fast_hot top by 0.2%, because the switch's resistance isolates the pair's
  common source from the tail drain's capacitance. Every band row stays
  met; the tank coil is chosen with the real-use rows below.

Buffer bench with pure antiphase sines
  The buffer bench drove the buffer with antiphase sines and no common-mode
  ripple, and read 122.8 mV at slow_cold against the whole IP's 111.5 mV.
  The tank carries a ripple at twice the frequency, about 0.3 of the swing
  a side. Fix: the bench adds that ripple and takes its cases from whole-IP
  tune runs; a replay of the IP's own tank waveform through the buffer gave
  111.6 mV against the IP's 110.7.

Buffer swing with a 90 uA reference and a pad
  A 30x tail with 10 um long loads reached only about 104 mV in the whole IP at
  slow_cold with 90 uA and the pad, and wider pairs or less degeneration
  added input capacitance for under 1% more swing. Fix: a 33x tail and
  263 ohm loads, so more of the signal current reaches the 50 ohm load, for
  110.7 mV there and 0.54 mW more at tt.

Tuning gain not flat with only the filter removed
  With the fold-node follower's filter removed and nothing else, the tuning
  gain's error to 2 MHz was 2.35 to 6.2% (worst at slow_cold, vtune
  1.2 V): the bench's 1 kohm into the 0.9 pF tune input, the core's Miller
  mirror (about 2.7 ns at slow_cold and 1.2 V), the level shift, and
  xpfold's gate-drain capacitance into the 6 Mohm filter. Fix: a 100 uA
  level shift, a common-gate device of half the width, and 11.6 pF of
  capacitive degeneration whose lead cancels the Miller mirror's delay; a
  first 13.5 pF, tuned with an ideal capacitor, gave 2.14% with the kit's
  MIM at its high corner, so it became 11.6 pF.

Flatness taken from the bench's source
  The flatness bench first took the tuning gain from the bench's vtune
  source, so the 1 kohm source into the pin's 0.8 pF (about 0.9% at 2 MHz)
  was part of it, and the V2I's 11.6 pF of capacitive degeneration had been
  set to cancel that delay together with the Miller mirror's. Taken from
  the pin, as the row describes it, the error read 2.28% at slow_cold and
  vtune 1.1 V (extracted core). Fix: the gain is taken from the pin, and
  the degeneration cut to 9.3 pF, which gives 0.97, 1.65 and 1.02% at tt,
  slow_cold and fast_hot; 7.0 pF gave 1.36, 1.91 and 1.40%.

Flatness at the low-supply, hot crossings
  At the crossings the tuning gain's error to 2 MHz reads 2.71% at ff,
  1.62 V, 105 C (vtune 1.1 V), 3.28% at the same crossing with res and cap
  high (1.1 V) and 2.64% at ss, 1.62 V, -40 C with res and cap low (1.2 V),
  against the 2% that the CI corners meet. The fold node carries more of
  the gain where the native stack has the least margin, and the level
  shift's pole is then too slow. Attempts, each on the extracted core:
  7.0, 9.3 and 11.6 pF of degeneration, which leave all three at 2.4 to
  3.3%; the level shift at twice its current (200 uA), which gave 1.89,
  2.46 and 2.43% but lowered the fold node, so that v2i_saturation fell to
  5 mV at ss, 1.62 V, 105 C, below zero at ff, 1.62 V, 105 C, and to
  32 mV at fast_hot; and the followers doubled with it to hold the fold
  node, which brought the error back to 2.70, 3.30 and 2.53%. The misses
  stand in signoff/pending with these figures.

Real-use band
-------------

Tune path that ignores the reference
  The band top at fast_hot rests on ifold less the native's current, and a
  10% move of the reference moves the top itune by about 35%. With the
  replica's gate fed from an ideal source that does not follow the
  reference (a scratch what-if), the fast_hot top with a drawn coil's
  capacitance and the pad read 2.546 and 2.520 GHz at 90 and 110 uA,
  against 2.571 and 2.500 GHz: the top still falls about 1% for 20% more
  reference with the top itune held, because the tank amplitude follows the
  cross-coupled tail. The lever is worth at most about 0.8% at 110 uA.

Thick-oxide diode for the replica's gate
  A replica gate from an nfet_g5v0d10v5 diode fed 50 uA, with a 9.0 nH tank
  coil, met real_band_high (2.611 GHz at fast_hot with 110 uA), but
  v2i_saturation fell to 21.8 mV at fast_hot (limit 25) and the tuning
  gain's flatness to 4.52% at fast_hot and 2.13% at slow_cold (limit 2%).
  The diode falls about 0.7 mV/K, so the top itune at fast_hot dropped to
  217 uA, which lowers the fold node and slows its pole. Reverted. A gate
  voltage moved by only -29 mV at fast_hot and +24 mV at slow_cold already
  gave 2.15% and 1.97% flatness, so the tune path has no room to cut the
  fast_hot top current, and a poly-resistor peaking reference, screened at
  DC, would have raised it (488 to 572 uA against 476 uA).

Tank coil for the real-use rows
  With the tune path left as it was, the tank coil went from 9.2 to
  8.75 nH. The budget at the fast_hot top, from the locked bench's
  2.613 GHz: a drawn coil's capacitance -2.9%, the pad +0.03%, the reference
  at 110 uA -1.33%, mismatch (3 sigma) -0.34%, and the smaller coil +2.9%.
  At the bottom the coil costs 2.1 to 2.5%, which leaves 0.8% to the 2.40 GHz
  stretch limit at fast_hot and to the 2.45 GHz limit at the ss, 1.62 V,
  -40 C crossing with low resistors and capacitors. The coil works from
  about 8.62 to 8.87 nH. A scratch bench that swapped the coil by matching
  "l=9.2n" ran every later value at 9.0 nH once spalm.sp had changed, which
  the identical figures gave away. In the CI run of commit 8125bbe
  (extracted core, margins and tune benches) the fast_hot top with 110 uA
  is 2.573 GHz (0.9% over 2.55) and the fast_hot bottom 2.366 GHz (1.4%
  under 2.40), and in the crossings at commit 8331986 (extracted core) the
  bottom at that crossing is 2.416 GHz (1.4% under 2.45), which misses the
  stretch band's 2.40 GHz there.

Behavioural model
-----------------

Phase node with no operating point
  The model's phase node is a ddt integrator, so the operating point has no
  equation for it. ngspice flags the transient's own operating point as a
  transient analysis, so analysis("static") cannot hold the node there, and
  gmin put it near 2.4e12 V in a scratch deck of the model alone, which
  stopped the first time step. Fix: a unit conductance on the node while
  $abstime is zero, which holds the phase at the operating point and nowhere
  else.

Model frequency 0.44% low at mid-band
  The first model bench fitted the frequency as a cubic in itune through
  four core runs released by en, and read 2.4359 GHz against 2.4465 GHz for
  the whole IP at tt (extracted core, a scratch run). Two causes. The enable
  edge kicks the cross-coupled tail's filtered gate, which takes far longer
  than the run to recover, so each released run sat 0.18% low. And a cubic
  in itune bends too little between the band-end points. Fix: the frequency
  comes from runs held enabled, the released runs give only the start-up
  time, and 1/f^2 is the cubic, in the square root of itune, because the
  Miller capacitance follows the pair's gm. The error fell to 0.046% at tt,
  0.004% at slow_cold and 0.015% at fast_hot (scratch runs of the model
  bench against the extracted core, before the CI run).

Noise sweep read its integrated plot
  The model bench's .noise runs moved from one offset to a decade sweep, and
  ngspice then leaves the integrated noise as the current plot and keeps no
  per-device spectra unless a summary count is given. The bench read no
  onoise_spectrum and stopped. Fix: each sweep gives a summary count and
  steps back to its spectra with setplot previous.

