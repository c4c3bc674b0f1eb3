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

