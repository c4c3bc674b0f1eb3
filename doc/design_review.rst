Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand and reported seven faults (DR-1 to DR-7),
and the plan was revised. A second reading of the revised plan, also by hand
and without simulation, added three cases (SR-1 to SR-3). This note keeps
each case with its severity, the fix taken and the run or test that covers
it. "Covered now" means the named run exists and was run at the state of this
note. "Waits" means the part it needs is not built yet, and the case stands
in signoff/pending under that part's key.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Miller gates DC-coupled to the tank (common mode vdd). At the gate
       peak the opposite drain falls below the source, Vds goes negative
       and the Miller gain collapses.
     - blocks the design
     - Cc (cap_mim_m3_1, 1 pF) into the gates, biased at vbm through
       20 kohm of res_high_po, Cf straight from tank to drain.
     - Covered now: the tune bench prints miller_margin_mv_NN (drain minus
       gate plus threshold at each gate peak) at every tune point and
       corner.
   * - DR-2
     - A PMOS diode stacked on the native transconductor's drain runs out
       of headroom at vtune = 1.2 V, so the range goes flat.
     - blocks the design
     - Folded V2I: a fixed ifold feeds the native's drain and a
       pfet_01v8_lvt common-gate device passes the rest to itune.
     - Covered now: the v2i bench (DC sweep, `make v2i-sweep`) at tt,
       slow_cold and fast_hot, and the project's row v2i_monotonic. The
       crossings wait.
   * - DR-3
     - spalm_bias could only sink, so every NMOS-diode mirror sat at zero
       current.
     - blocks the design
     - PMOS turn-around in spalm_bias, current directions fixed in the
       port table.
     - Covered now: function_typical and function_corners rows, and the
       bias currents printed by the v2i bench at every corner.
   * - DR-4
     - The tune-path noise budget lay below the chain's thermal floor.
     - misses phase_noise
     - Tune path sized from its floor (ifold 1.4 mA), budget -111, -108.5
       and -118 dBc/Hz for core, tune path and vbm.
     - Partly: `make noise` at tt gives 19.9 nV/rtHz at vtune against
       the 13 nV/rtHz budget (below). The phase_noise row waits for the
       model.
   * - DR-5
     - With en low every mirror gate collapsed, so the noise-sized gates
       recharged slowly and the kick died before the tails conducted.
     - misses startup
     - Every mirror gate stays biased while en is low, and en closes
       series switches in the tail output legs.
     - Covered now: the startup bench at every corner and in the
       20-sample mismatch run (rows startup and startup_mismatch).
   * - DR-6
     - Loaded Q at the band top is only 2 to 2.5, so a pair sized for loop
       gain 3 overruns the capacitance budget.
     - misses tune_ratio, band_high
     - XCP sized for loop gain 2 at the slow_cold band top.
     - Covered now: tune_ratio at tt and band_high at every corner, with
       loaded_q_NN and loop_gain_NN printed at the band ends.
   * - DR-7
     - The resistor and MIM corners move the Miller loss balance, and the
       fast_hot band bottom lands near 2.41 to 2.44 GHz.
     - risks band_low
     - Cf, R and L2 chosen for a flat or rising loss against gm, the
       frequency plan with 3% margins.
     - Covered now: band_low and band_high at every corner. The crossings
       wait.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - ifold (1.4 mA) is copied from the 100 uA ibias diode, which
       multiplies that diode's noise by 14 into the tune path. A .noise
       run of spalm_v2i alone, fed by the bench, hides it.
     - misses phase_noise
     - An RC low-pass of kit devices, with its corner far below 1 MHz, in
       front of the ifold mirror gate. The tune-path .noise runs with
       spalm_bias connected.
     - Covered now: `make noise` at tt, with spalm_bias connected. The
       ibias diode adds 0.04 nV/rtHz at vtune. The phase_noise row waits
       for the model.
   * - SR-2
     - t90 is taken against the run's own end amplitude, so a sample that
       never starts reads about 1 ns and passes.
     - passes a dead oscillator
     - The startup bench runs a kicked reference at the same corner and
       vtune, and t90 fails unless the end amplitude is settled and at
       least 80% of that reference.
     - Covered now: the startup bench, and the pytest cases with a
       decaying ring (tests/test_measure.py, tests/test_benches.py). No
       circuit simulation of a dead start was run.
   * - SR-3
     - The crossings vary res and cap only at tt, so ss with res and cap
       low (band bottom rises) and ff with res and cap high are never run.
     - risks band_low
     - Add ss, 1.62 V with res and cap low, and ff, 1.62 V with res and
       cap high, to the crossings, at both ends of the tune range and for
       start-up.
     - Waits: the crossings run is not built yet (pending key crossings).

Tune-path noise
---------------

`make noise` (run at commit 80fe57d) runs .noise of the whole IP at its
operating point at tt with vtune at 0.7 V, taking the voltage at the Miller
tail mirror's gate (which the Miller tail copies) and referring it to
vtune. At 1 MHz, flicker
included, the schematic gives:

.. list-table::
   :header-rows: 1

   * - Source
     - nV/rtHz at vtune
   * - whole tune path, the IP's own devices
     - 19.9
   * - Miller tail mirror input device (of which flicker)
     - 18.4 (13.7)
   * - spalm_bias and spalm_v2i together
     - 7.6
   * - bench resistors (1 kohm on vtune, 1 Mohm on ibias), beside the figure
     - 4.1
   * - vbm, as a voltage, for its own sensitivity
     - 3.0

The plan's budget is 13 nV/rtHz, so the tune path misses it by 3.7 dB,
almost all in the Miller mirror. A mirror's flicker current falls as 1/L at
a given current, and lengthening that mirror from 0.5 um to 2 um took it
from 47.8 to 18.4 nV/rtHz. Going further costs the Miller tail's headroom at
slow_cold. The phase_noise row is judged on the model, which is not built,
so this stands beside that row in signoff/pending.
