Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand and reported seven faults (DR-1 to DR-7),
and the plan was revised. A second reading of the revised plan, also by hand
and without simulation, added three cases (SR-1 to SR-3). The first
transistor-level landing was then reviewed with its netlists, benches and CI
waveforms, and ten more cases came from that (LR-1 to LR-10). This note keeps
each case with its severity, the fix taken and the run or test that covers
it. "Covered now" means the named run or test exists and was run at the state
of this note, and the README names the CI run whose figures are quoted. No
case waits for a part that is not built.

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
     - Covered now: the tune bench prints miller_vds_mv_NN, the Miller
       pair's drain-source voltage at each gate peak, at every tune point
       and corner, on the extracted core.
   * - DR-2
     - A PMOS diode stacked on the native transconductor's drain runs out
       of headroom at vtune = 1.2 V, so the range goes flat.
     - blocks the design
     - Folded V2I: a fixed ifold feeds the native's drain and a
       pfet_01v8_lvt common-gate device passes the rest to itune.
     - Covered now: the v2i bench at every CI corner (rows v2i_monotonic
       and v2i_saturation) and at the crossings (`make crossings`).
   * - DR-3
     - spalm_bias could only sink, so every NMOS-diode mirror sat at zero
       current.
     - blocks the design
     - PMOS turn-around in spalm_bias, current directions fixed in the
       port table.
     - Covered now: function_typical and function_corners rows, and each
       bias current printed by the tune and v2i benches at every corner.
   * - DR-4
     - The tune-path noise budget lay below the chain's thermal floor.
     - misses phase_noise
     - Tune path sized from its floor, and later from the model bench's
       estimate (LR-2).
     - Covered now: the phase_noise row on the model bench, which prints
       each term.
   * - DR-5
     - With en low every mirror gate collapsed, so the noise-sized gates
       recharged slowly and the kick died before the tails conducted.
     - misses startup
     - Every mirror gate stays biased while en is low. en closes series
       switches in the Miller and buffer tail legs, and turns off a bypass
       that carries the cross-coupled tail past the pair while en is low.
     - Covered now: the startup bench at every corner and in the
       20-sample mismatch run (rows startup and startup_mismatch), and the
       core bench (row core_startup), all extracted.
   * - DR-6
     - Loaded Q at the band top is only 2 to 2.5, so a pair sized for loop
       gain 3 overruns the capacitance budget.
     - misses tune_ratio, band_high
     - The pair sized for the slow_cold band top.
     - Covered now: tune_ratio at tt and band_high at every corner, with
       loaded_q_NN and loop_gain_NN printed at the band ends.
   * - DR-7
     - The resistor and MIM corners move the Miller loss balance, and the
       fast_hot band bottom lands near 2.41 to 2.44 GHz.
     - risks band_low
     - Cf, R and L2 chosen for a flat or rising loss against gm, the
       frequency plan with margins.
     - Covered now: band_low and band_high at every corner, and the
       crossings.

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
     - ifold is copied from the 100 uA ibias diode, which multiplies that
       diode's noise into the tune path. A .noise run of spalm_v2i alone,
       fed by the bench, hides it.
     - misses phase_noise
     - An RC low-pass of kit devices, its corner far below 1 MHz, in front
       of the ifold mirror gate.
     - Covered now: the model bench runs .noise of the whole IP with
       spalm_bias connected, and the v2i bench's itune_noise_pa does too.
       The planted fault that wires xpfold's gate to the unfiltered replica
       node takes the estimate from -107.4 to -99.5 dBc/Hz at tt (extracted
       core), and the
       phase_noise row fails on it (the fault check of the CI run that the
       README names).
   * - SR-2
     - t90 is taken against the run's own end amplitude, so a sample that
       never starts reads about 1 ns and passes.
     - passes a dead oscillator
     - t90 fails unless the end amplitude is settled and at least 80% of a
       kicked reference at the same corner and vtune.
     - Covered now: the startup and core benches, and pytest cases with a
       decaying ring (tests/test_measure.py, tests/test_startup.py). No
       circuit simulation of a dead start was run.
   * - SR-3
     - The crossings vary res and cap only at tt, so ss with res and cap
       low and ff with res and cap high are never run.
     - risks band_low
     - Both added to the crossings, with both tune ends and start-up.
     - Covered now: `make crossings`, whose results the README records.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - Each tune point started from a .ic step that left the Miller
       coupling capacitors to recharge for about 23 ns, so every band
       figure came from a point still drifting, 0.5 to 3% off.
     - false figures on every band row
     - Each point starts from its own operating point with a 1 mA kick
       across the tank, and settled_frequency fails a point whose window
       halves differ by more than 0.1%.
     - Covered now: drift_ppm_NN printed at every point and corner, a
       chirping tone failing as unsettled in tests/test_measure.py and in
       the tune bench's own case (tests/test_benches.py).
   * - LR-2
     - The phase-noise row was missed on a hand estimate, with the core
       about to be frozen in layout.
     - misses phase_noise
     - The model bench's estimate, and a resize of both tails, the Miller
       mirror, the V2I and the tank before drawing (the failure log holds
       the attempts).
     - Covered now: phase_noise on the model bench at tt, extracted, with
       each term printed at four offsets, and the planted fault that wires
       the fold device's gate past its filter, which the phase_noise row
       catches.
   * - LR-3
     - The Miller pair's Vds reached about 1.82 V at fast_hot, near the
       1.95 V range of the 1.8 V models, and nothing printed it.
     - bounds the swing, untested model range
     - The tune bench prints the largest Vds, Vgs and Vgd of the core's
       and buffer's devices and the device that has each. A resistor at
       the Miller coil's centre tap lowers the Miller drains with the
       Miller current.
     - Covered now: vds_max_mv, vgs_max_mv and vgd_max_mv at every corner.
   * - LR-4
     - With en low the IP still draws milliamperes, and nothing said so.
     - an integrator's surprise
     - en low is stated as an oscillation gate with its supply current.
     - Covered now: supply_off_ma from an enable-low transient in the tune
       bench at every corner, quoted in the README's pin table.
   * - LR-5
     - A start into a wrong mode passed the start-up rows.
     - passes a wrong start
     - The settled frequency of every start and reference is printed, and a
       start outside 2.0 to 3.4 GHz fails.
     - Covered now: the startup and core benches (f_start_ghz_NN,
       f_reference_ghz_NN) and a 5.6 GHz start in tests/test_startup.py.
   * - LR-6
     - The tuning gain spreads by 4 to 8 over the range and corners, and no
       row judges it.
     - design margin for the PLL
     - Tuning gain against vtune at each corner in the datasheet.
     - Covered now: the tune bench prints every point's frequency at every
       corner, and doc/datasheet.md, written by `make datasheet` from the
       CI run, plots the frequency and tuning gain against vtune at each
       corner and tabulates the gain at 0.2 V, mid-band and 1.2 V.
   * - LR-7
     - The Miller tail sat at the edge of triode at each gate trough at
       slow_cold.
     - margin on band_low at slow_cold
     - The tune bench prints the tail's headroom, Vds less Vdsat at the
       source's trough, with Vdsat from one finger of the tail device
       copied in the bench.
     - Covered now: miller_headroom_mv_NN and xcp_headroom_mv at every
       corner and in the crossings.
   * - LR-8
     - The V2I fold node followed the supply, so the fold devices sat at
       their saturation edge, and v2i_headroom did not measure what its
       name said.
     - margin on tune_sign and tracking
     - A fold-node bias that follows the native's source side, a wider
       fold device with less drop, and saturation margins printed.
     - Covered now: the row v2i_saturation (smallest of six margins, at
       least 25 mV) at every corner, the crossings, and v2i_headroom with
       a corrected description.
   * - LR-9
     - t90 returned zero for an oscillator already running at release.
     - passes a broken enable
     - The tank must stay below 5% of the reference amplitude before
       release, and t90 never returns zero.
     - Covered now: quiet_until and t90 cases in tests/test_measure.py, a
       tone through the release in tests/test_startup.py, and the tune
       bench's enable-low transient.
   * - LR-10
     - The cross-coupled tail's flicker noise reached the frequency through
       the limiting Miller pair, about -89 dBc/Hz.
     - misses phase_noise by far
     - That tail's gate filtered (2 Mohm, a corner near 2 kHz), its output
       device 1120/2 um with 0.25 V of degeneration, and the tail kept
       saturated while en is low.
     - Covered now: the model bench's xcp_tail term, with its own measured
       sensitivity.
