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
case waits for a part that is not built. The IP that met every binding row
was then reviewed as built (BR-1 to BR-7), and the plan for its power-down,
settling and real-use work was read by hand before that work began (MR-1 to
MR-5).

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

Review of the built IP
----------------------

The IP that met every binding row on the extracted core was read as at a
design review, with short runs beside CI. Its seven cases are what an
integrator meets next. Every row and bench named under "Covered by" below
and in the next section was run in the CI run of commit 8125bbe, whose
figures the README quotes, except the buffer bench, which no row uses and
which ran only at the crossings. The crossings ran at commit 8331986,
whose circuits and benches are those of the CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR-1
     - After power-up the tune path was dead for about 0.7 ms and the
       frequency took about 2.8 ms to settle, because the ifold gate filter
       (6 Mohm into about 98 pF) started from vdd and slewed through its
       resistor.
     - a PLL locks onto a drifting VCO
     - A switch across every filter resistor of 100 kohm or more, closed
       while the oscillation is not running and for a hold after it
       starts, an ifold gate pulled toward its operating point while the
       switches are closed, and an internal ready that rises a fixed delay
       after pd falls or the supply comes up.
     - The wake bench's rows wake, wake_frequency, powerup and
       powerup_frequency at every corner.
   * - BR-2
     - The fast_hot band top had 2.8% of margin, which a real coil's
       capacitance or a reference 20% high used up.
     - a real coil misses a binding row
     - A coil model that carries a drawn coil's capacitance, the margins
       bench, and the tank coil cut from 9.2 to 8.75 nH with that
       capacitance, the reference, the mismatch and the crossings budgeted
       together (MR-2).
     - The margins bench's rows real_band_low and real_band_high at every
       corner with the reference at 90 and 110 uA, and the stretch rows at
       80 and 120 uA.
   * - BR-3
     - The buffer's swing followed the reference and had no margin for a
       pad: 91.5 mV at slow_cold with 80 uA.
     - a binding row fails in real use
     - A 33x tail and 263 ohm loads, so more of the signal current reaches
       the load.
     - The margins bench's row real_buffer_swing at every corner, and the
       buffer bench's cases at 80, 90 and 100 uA with and without the pad,
       run at the crossings.
   * - BR-4
     - The tuning gain stepped by about 10% near 5 kHz at the band top,
       because the fold-node bias followed vtune through a 1.9 Mohm filter.
     - a pole-zero doublet in the PLL's loop
     - The follower unfiltered with a level shift fast enough to stay flat
       to 2 MHz, only the floor path filtered, and capacitive degeneration
       that cancels the Miller mirror's delay at the band top.
     - The flatness bench's row tune_flatness at every corner.
   * - BR-5
     - The phase-noise estimate left out the buffer tail, whose mirror gate
       had no filter.
     - the estimate's coverage was not true
     - A 500 kohm, 18 pF filter on the buffer's tail gate with its own
       fast-settle switch, and the buffer tail as a term of the estimate
       with its own measured sensitivity.
     - The model bench's pn_buffer_tail terms and k_buffer_tail_mhz.
   * - BR-6
     - en low was no power-down: the IP drew 7.4 mA.
     - no power state below 7 mA
     - A pin pd that turns every current off, the native V2I path and the
       replica included, with every mirror gate and vbm at its off rail.
     - The modes bench's rows pd_current_tt and pd_current, and the planted
       fault that wires the V2I's power-down switch to vss, which
       pd_current catches.
   * - BR-7
     - After en rose, the frequency sat 5.6 MHz (tt) to 8.8 MHz
       (slow_cold) low and recovered over about 90 us, because the pair's
       common source stepped by about 1 V at release and kicked the
       filtered tail gate through the tail's drain-gate capacitance.
     - a slow frequency tail after every enable
     - The kick is removed at its source. The tail runs on while en is
       low, parked on a device from vdd whose drop matches the running
       pair's, and a switch between the pair and the tail closes at
       release, so the tail's drain does not move.
     - The wake bench's rows enable_step and hold at every corner.

Review of the plan after the brief
----------------------------------

One reader checked the plan for the power-down, settling and real-use
work by hand before it started. Its five cases changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MR-1
     - A hold started only by en rising left the switches open when pd fell
       with en already high, so BR-1 came back in that order of edges.
     - brings BR-1 back
     - The oscillation runs on en and an internal ready, and the hold
       starts whenever the oscillation starts and re-arms at once when en
       falls or pd rises.
     - The wake bench: pd falling with en high (wake row), en rising 1 us
       into a wake, and a 20 ns en-low pulse while running, the last two
       stated in the datasheet.
   * - MR-2
     - A smaller tank coil alone could not hold the real-use band and the
       locked rows together, because the band top rested on ifold less the
       native's current.
     - no single coil holds both
     - Both levers were tried. A tune path that ignores the reference gains
       at most about 0.8% at the fast_hot top, because the tank amplitude
       follows the cross-coupled tail and moves the top even with itune
       held, and a replica gate that moved less with the reference broke
       the flatness and v2i_saturation rows. With the core's series switch
       lowering the band by 0.3 to 0.5%, the coil alone then fits: on the
       extracted core, 8.75 nH leaves 0.9% at the fast_hot top with 110 uA
       (2.573 GHz), 1.4% at the stretch band's bottom at fast_hot
       (2.366 GHz) and 1.4% at the bottom of the tightest crossing
       (2.416 GHz against 2.45), where the stretch band's bottom is missed
       and stands in signoff/pending (doc/failure_log.rst, "Real-use
       band").
     - The margins bench's rows, the tune bench at every corner and the
       crossings.
   * - MR-3
     - A hold of 100 to 500 ns could not clear BR-7's kick through the
       diode by the measured window, and a switch that never opened would
       have passed.
     - the enable-step row misleads
     - The kick is removed at its source (BR-7). The row takes the largest
       50 ns window error from 200 ns after en until 200 ns after the
       switches open, and the hold is printed and bounded.
     - The wake bench's enable_step and hold rows, and a pytest case whose
       switches never open and fails.
   * - MR-4
     - 2% flatness to 10 MHz was out of reach with the follower's own pole.
     - the row could not be met as written
     - Flatness judged from 100 Hz to 2 MHz as the complex difference,
       with the -3 dB point printed, taken from the vtune pin.
     - The flatness bench at every corner. At three crossings the error is
       2.6 to 3.3%, which stands in signoff/pending.
   * - MR-5
     - Readiness judged as a node reaching a share of its value could pass
       a broken design.
     - a figure that cannot fail
     - Readiness judged as a settled start: the oscillation after ready
       within 500 ppm of the en-high reference 200 to 250 ns after it
       starts, and each filtered gate's distance from its operating point
       stated.
     - The wake bench's wake_frequency and powerup_frequency rows.

Review of the modes work
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RM-5
     - The Leeson term took its capacitance at the tank's small-signal
       resonance, well below the carrier.
     - an optimistic binding figure
     - The capacitance that resonates the tank coil at the carrier.
     - A known-answer case with the two apart.
