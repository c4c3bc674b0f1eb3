Failure log
===========

Each design failure met on the way, with its cause and fix. Figures come
from the schematic simulations (scratch decks and `signoff sim` runs) made
while designing, at the corner named. They describe the design as it was
then, and the README holds the current figures.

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
