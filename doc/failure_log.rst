Failure log
===========

Each design failure met on the way, with its cause and fix. Figures are
schematic simulations at the corner named.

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
