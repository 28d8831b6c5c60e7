Design review
=============

The plan was reviewed before any design work, from the requirements and the plan alone, by working concrete cases through it. Each finding below is one failing case with its fix, now part of the design, and the test or run that covers it. A cover that is not built yet says so, and its item stands in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR1
     - R 10 kOhm, C1 12.7 pF, C2 0.85 pF put the crossover at 5 MHz, so the closed-loop -3 dB point reaches 7.7 MHz at tt and 8.8 MHz at the slow corners before any trim error.
     - breaks loop_bandwidth
     - loop_bw_mhz is the -3 dB point of the reference-to-output phase transfer. The filter is R 10 kOhm, C1 19 pF, C2 1.3 pF for a 3.1 MHz crossover, and Icp = 1.5 uA x (trim + 4).
     - The filter is built, and later scaled for the threefold gain (CR1). The blocks bench prints loop_bw_mhz and phase_margin_deg from the model after trim at every corner, the least margin over the four N with every N logged, and the loop model's -3 dB point, crossover and margin have known-answer tests (``tests/test_loop_model.py``).
   * - DR2
     - A constant-gm pump current goes as 1/R to 1/R^2 and T^0.7 to T^1, so Icp R is never trimmed and the crossover spans 3.3 to 7.7 MHz after trim.
     - breaks loop_bandwidth
     - vbn_pump sinks k vdd/R through a resistor of the filter's kind, and the taps are fractions of vdd.
     - By structure in ``spice/bias_gen.sp``. The pump bench prints Icp R/vdd at every corner, and loop_bandwidth is printed at every corner.
   * - DR3
     - The divider is released only after calibration, so every search window counts 0, band 15 is kept and the trim table is indexed out of range.
     - breaks calibration
     - div_rst is released after the 64-cycle bias wait and pulsed for one cycle before the PFD is released.
     - The logic bench calibrates every N with each corner's parameters and checks that every search window counts more than 0 and that the band lies within one code of the best.
   * - DR4
     - At ff with N = 12 every bit drops and band 0 is never counted. At ss with N = 18 band 15 counts 62 at mid control though it reaches 4.54 GHz at the high tap, so fail is set falsely.
     - breaks calibration
     - Band 0 is counted in its own window, band 15 has no next band, and fail is judged from the 256-cycle counts at the window's ends.
     - The logic bench's cases at both ends: band 0 with its target just above its low tap, band 15 short at the middle tap, and band 15 short at the high tap, which must set fail.
   * - DR5
     - A ring pinned 0.3 % slow counts 64, 64, 64, 64, 63 and sets lock, and a stopped reference stops every window, so lock stays set.
     - breaks lock detection
     - Lock is cleared by any window that is not 64, a watchdog in the fb domain sets ref_lost after 16 fb cycles without a reference toggle, and auto_recal restarts calibration.
     - The logic bench's cases: a ring pinned 0.3 % slow never locks (lock now needs six windows of 64), a stopped reference drops lock, sets ref_lost and relocks with auto_recal, and 1 ms of clean lock gives no false clear.
   * - DR6
     - Half a band step plus one 64-cycle count uses 187.5 MHz of a 225 MHz half-window at tt and leaves 7.6 MHz at the slow end, less than supply pushing alone.
     - breaks lock after calibration
     - One band spans about 2.5 steps, the final choice uses the 256-cycle counts, and drift beyond the window is caught as loss of lock.
     - The oscillator part of the blocks bench measures the band span and overlap at every corner. After the model's calibration the blocks bench runs the oscillator again at each N's chosen band with the supply at 0.665 V and 0.735 V, finds each lock voltage from two points that bracket the target, and prints window_margin_pct, the least window left over the four N and both supply ends, with every N in its log. The lock voltage, the margin and the selection have unit tests (``tests/test_measure_window.py``). Temperature is held by the drift tracker and covered by the tracking bench (SR2).
   * - DR7
     - 8-fin shared bias diodes give a relative flicker noise near 3e-9 at 1 Hz, 2.8 to 3.7 ps alone and 4.6 ps in total.
     - breaks jitter
     - A 1 ps budget line for the isum chain, shared devices of 50 to 200 fins at twice the minimum length, and the isum noise added through the measured df/dI.
     - The blocks bench's jitter estimate at every corner, with the chain's ``.noise`` per block through the ring's measured gains in isum, vtail and vbp, and ``make noise`` for the plot by source. The known-answer tests of the budget include a 1/f^2 source through the loop's high-pass. The estimate shows the fix short: the shared devices lead the budget and the row is unmet (``signoff/pending``, attempts in ``doc/attempts/jitter-*.md``).
   * - DR8
     - A 115 to 160 ps reset overlap and 10 mV per device give a pump offset sigma of 8 to 16 %, so the worst of 20 seeds is 29 to 69 ps.
     - breaks offset_mismatch
     - Each source position is 9 or more degenerated instances, and the reset overlap is the shortest that holds dead_zone, with own flip-flops. Since RB1 it is the shortest that keeps both pump branches fully on, 46 to 118 ps over the corners and wire loads.
     - By structure in ``spice/pump.sp`` and ``spice/pfd.sp``. The pump bench prints static_offset_ps, the worst of 20 seeds at the window's ends and middle, at every corner, and the overlap and sign have unit tests (``tests/test_measure_pump.py``).
   * - DR9
     - Forcing through R into C1 from 12 kOhm gives a 343 ns time constant at ss_hot, and a stiff 2 kOhm gate leaks 50 to 80 nA at ff_hot.
     - breaks loop_bandwidth or static_phase_error
     - Buffered taps drive vctrl and vc1 through 2 kOhm or less, with a 16-cycle settling wait, and T-switches with the middle node held at vctrl keep the leak under 5 nA.
     - By structure in ``spice/vctrl_force.sp``, with the switches later brought to about 110 to 250 Ohm for the threefold C1 (CR1). The pump bench prints leakage_na at the window's ends and middle and the tap errors, and the blocks and loop benches print the force resistance.
   * - DR10
     - With a 100 ps step, a static offset difference of 3 ps or a start 1.3 MHz off uses the whole 20 % of model agreement.
     - breaks model_agreement
     - A 400 ps step, each run compared about its own final value over the first 100 cycles, the model started from the transistor run's vctrl and frequency, and mismatch only where a bench sets it.
     - The loop bench applies the 400 ps step, runs with mismatch = 0 and prints model_error_pct at every corner, and the measure has unit tests (``tests/test_measure_loop.py``).
   * - DR11
     - The closed loop on transistors may pass 30 minutes a corner, so a time-out fails five rows at once.
     - breaks the closed-loop rows
     - The first loop measures steps, iterations and CPU time, and the specification's two runs serve where the full run passes 25 CPU minutes.
     - The loop bench prints cpu_s, steps and newton_iterations at every corner.
   * - DR12
     - The Gray counter runs at 360 to 600 MHz during the search, above the 250 MHz the flow would time.
     - costs timing margin
     - The flow times fb_clk at 650 MHz, and at 763 MHz after CR10.
     - The flow bench's setup slack at the slow and fast Liberty corners, with fb_clk timed at 763 MHz (logic_setup_slack).
   * - DR13
     - A write to n_sel while locked moves the target by 500 MHz against a window of plus and minus 275 MHz.
     - breaks lock
     - n_sel takes effect only at the next start.
     - The logic bench's case: an n_sel write while locked changes nothing until the next start, which then takes it.
   * - DR14
     - A swing reference taken as a fraction of vdd gives about -1 %/% of pushing.
     - breaks supply_pushing
     - The replica forces its low level to vbp, the symmetric-load condition, with no vdd-ratio reference.
     - By structure in ``spice/replica_bias.sp``, with the tail bias of the changed plan. The oscillator part of the blocks bench prints supply_pushing, the worst of all three taps of every band, at every corner.

Review of the changed plan
--------------------------

The changes described in Oscillator plan changes (the tail bias, ring current, band plan and tuning gain, the pump's current law, lock detection after six windows, the divider buffer, the replaced detector fault and the loop bench's runs) were reviewed before they were built, from the specification, the plan and that document alone, by working concrete cases at the worst corner with hand calculations. No circuit was simulated for the review. The loop bandwidth after trim (4.3 to 4.8 MHz, margin 59 to 62 degrees), the band plan's reach, overlap and residual, the reference spur and the lock time with six windows were worked and gave no finding. The changed plan now carries every fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - CR1
     - With the first loop's filter (R 10 kOhm) and the threefold oscillator gain, the resistor alone gives 2.2 to 2.8 ps of jitter over the corners, and the jitter budget reaches 3.98 ps at ss_cold before vtoi's noise at the new gain is counted.
     - breaks jitter
     - The filter is scaled to R 3.33 kOhm, C1 57 pF, C2 3.9 pF with the same zero and pole, and the pump keeps 1.5 uA x (trim + 4). vctrl_force's switches drop to 0.67 kOhm or less. vtoi's input-referred noise must stay under 3.7 nV per root hertz.
     - The jitter estimate at every corner, whose filter share (the resistor and the force, ``.noise`` at vctrl) is 1.3 to 1.9 ps at tt, ss_hot and ff_cold. vtoi's input noise is not held, and vtoi is the chain's largest block in that estimate. The blocks bench fits R, C1 and C2 from the filter's impedance and prints the force resistance.
   * - CR2
     - At ff_hot, band 15 and the high tap the ring pushes -0.143 %/%, and the present vtoi's 0.17 %/% passes in full through the unit law, for 0.255 %/% in all.
     - breaks supply_pushing
     - vtoi and the vtoi and band_dac chain are held to 0.06 %/% of current, with isum following vdd as it does in the circuit.
     - A DC deck of the chain at every corner, then supply_pushing at every corner (blocks bench).
   * - CR3
     - An oscillator bench that steps vdd while its taps are fractions of vdd moves vctrl with the supply and reads 0.39 to 0.65 %/% from the tuning law alone.
     - breaks supply_pushing (false fail)
     - Each pushing triple holds vctrl at its absolute value at the nominal supply, as the filter's capacitors hold it in the loop.
     - The oscillator part of the blocks bench, and a test that a triple uses one vctrl.
   * - CR4
     - With every bench at five corners and every fault rerunning its bench at five corners, the plan's own figures give 249 to 282 CPU-minutes for CI.
     - breaks the CI budget
     - The oscillator part of the blocks bench is brought to about 3 CPU-minutes a corner, the loop bench measures only the oscillator points its calibration visits, and each fault is aimed at the shortest bench that shows it. As built, the benches keep their costly parts under a digest of their inputs, so a fault's copy reruns only the parts that the fault reaches, and each corner runs the detector and pump runs that three benches share once.
     - The CPU time of every bench and of the whole clean-clone CI run, in Testbenches, section CPU time.
   * - CR5
     - The regulation amplifier with 10 kOhm and 0.5 pF takes 36 to 62 mV more of the tail's headroom at 0.665 V than in the pushing runs, its loop bandwidth rises 8 to 16 times, and its stability was seen only at tt at 121 uA, while isum spans 31 to 330 uA.
     - start-up and supply_pushing unproven at the worst corner
     - The pushing runs are repeated with the final values, the amplifier tail's headroom is reported at every corner, and the regulation loop's gain is run at the ends of the isum range.
     - The bias start-up run with band steps at both ends of the range, and supply_pushing at every corner.
   * - CR6
     - A bias start-up between 256 and 400 ns passes a start-up run that fails only at 400 ns, while the first band search window then counts a ring that still overshoots (1.86 times the band 7 frequency at tt).
     - leaves a calibration failure uncaught
     - The start-up run fails beyond 200 ns, and the band step against the sequencer's settling wait.
     - The bias start-up run at every corner (blocks bench).
   * - CR7
     - With the trim on codes 3 to 7, reversing the trim bits leaves code 6 unchanged and moves the bandwidth outside 3 to 8 MHz only at ff_cold with N = 12, so a 3 % change of gain would hide the fault.
     - fault not shown to be caught
     - The trim fault becomes the filter resistor left at its first-cut 10 kOhm, which moves loop_bandwidth at every corner and N through the model. With the rebuilt chain's 8.2 kOhm filter it is the resistor left at the former 3.33 kOhm, which moves phase_margin (see Oscillator plan changes, Bias chain for noise).
     - The fault's rerun of the blocks bench at five corners.
   * - CR8
     - Neither candidate for the replaced detector fault is shown to be caught: the detector shows no dead zone at any overlap tried, and the starved idle buffer missed offset_mismatch by 0.03 ps at tt only.
     - fault not shown to be caught
     - The slip is chosen by trials on the built pump, with a miss of at least twice the limit at one corner or more.
     - The pump bench, with the fault rerun at five corners.
   * - CR9
     - A divider buffer with its output stages divided by four still gives edges under 4 ps into 1.3 fF, so the larger steps that the bench costs count on are not supported at ff_cold.
     - costs CPU, unsupported step
     - The divider buffer's output stages are scaled by about the load ratio, a sixteenth, its edge is measured at ff_cold, and the in-lock run's 4 ps step is shown at ff_cold.
     - The oscillator and divider benches at ff_cold, and the loop bench's in-lock run at ff_cold.
   * - CR10
     - At ff_hot, band 15 and the high tap, N = 12 puts fb at 693 MHz, above the 650 MHz at which the Gray counter's domain is timed, and the divider must work to 9.15 GHz.
     - breaks the divided-clock timing with a manual band
     - The divided clock is timed at 763 MHz, and divider_counts runs at 1.1 times the highest oscillator frequency.
     - The flow bench's setup slack with fb_clk at 763 MHz (logic_setup_slack) and divider_counts at every corner.
   * - CR11
     - At a third of the pump current the leakage line of the static phase error rises from 3 to 6.1 ps (5 nA at 3.3 uA, ss_cold), and charge-injection offsets triple with the same switch fins.
     - costs static phase error margin
     - Resolved by the filter scaling of CR1, which keeps the pump's current.
     - offset_mismatch, vctrl_leakage and static_phase_error at every corner.

Second review of the plan
-------------------------

A second review read the specification and the plan, simulated nothing, and gave three cases. Each case that held for the plan is entered here with the way it is now covered.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - SR1
     - No run starts the transistor bias from off, and the model has no bias start-up time. At N = 12 and tt a bias that needs 1 us makes band 8 count below 3.0 GHz in the first 64-cycle window, the search keeps that bit and ends in band 7, whose low tap lies near 3.7 GHz, so the loop cannot lock and fail stays clear. A bias stuck at zero would pass every row too.
     - breaks calibration, unseen
     - The blocks bench starts the oscillator with pll_en low, raises it and measures the bias start-up and the settling after a band step. Both times go into the model, whose oscillator holds its frequency at zero until the bias is up and keeps the old band until the band has settled. The bench fails when the start-up exceeds 200 ns or a band step exceeds the sequencer's 8-cycle wait.
     - The bias start-up run at every corner (blocks bench), and lock_time from a cold start in the model with those times.
   * - SR2
     - Codes found at one temperature are not shown to hold lock over the operating range. Calibrated at -40 C and warmed to 125 C, the band and trim stay, while the band plan moves the ring by far more than the window's margin: at N = 16 the changed plan's band plan selects band 12 at ss_cold and band 9 at ss_hot.
     - breaks lock over temperature
     - A drift tracker integrates vctrl against the window's middle after the first lock of each calibration and adds a slow correction to isum, so the codes of one calibration hold lock from -40 to 125 C with no band change (Review of the temperature tracking plan, Review of the drift tracker).
     - The tracking bench calibrates at the corner's temperature, releases the tracker in the model and ramps the temperature to the other end of the range in 1 ms, and prints drift_hold_c (row drift_hold) and drift_phase_error_ps at every corner, at tt over both ramps.
   * - SR3
     - One bandwidth figure for four N shows both limits only if its worst case is defined. A bench that prints the least bandwidth hides an N above 8 MHz.
     - hides a loop_bandwidth miss
     - loop_bw_mhz and phase_margin_deg print the value with the least margin to either limit over the four N, and every N is logged. The same rule is written down for duty_pct, which is not built yet.
     - Unit tests of the selection with one value too low and one too high in both orders (``tests/test_measure_loop.py``), and the blocks bench's log of all four N.

Review of the built design
--------------------------

A review of the built design at commit 63f44c5 ran a clean clone's CI and read the cells and benches. Each design fault that it found is entered here with its case, fix and cover. Its bench repairs (no store of results, the start-up run from a supply ramp, the settling run's step) are described in the README and in ``doc/failures/``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - RB1
     - The specification's detector carries a delay in its reset path against dead zone, and the detector had none: the AND drove the reset driver directly. The overlap then ends while each pump branch is still settling from a switch-on overshoot of about twice its current, so the charge gain near balance is 1.09 to 1.17 times Icp, and at ss_cold with doubled wire loads the UP branch stays within 10 % of its rest current for only 10.5 ps.
     - thins the pump gain's margin near lock
     - Two inverters between the AND and the reset driver, sized for close to the least delay that two inverters give, because the path without them already held 10 ps within 10 % by 0.5 ps. Both branches then stay within 10 % for 20 to 55 ps at every corner at wire_scale 1 and 2, and the charge gain near balance is 0.98 to 1.07 times Icp.
     - The pump bench prints up_pulse_ps, dn_pulse_ps, up_on_ps and dn_on_ps beside dead_zone_ps at every corner, with tests in ``tests/test_measure_pump.py`` and ``tests/test_pump_pulses.py``.
   * - RB2
     - div_rst is released at any time against half. A release late in half's low phase leaves prog_div's input stage (a six-high PMOS stack in the all-zero state) part charged at the next rising edge, so the first feedback edge comes late: 12 ps at ss_cold and 34 ps at ff_cold at N = 14 with doubled wire loads, and 118.5 ps at ss_cold at N = 16 for one of 20 release phases. With the chain delay 1.3 ps under one clock period at ss_cold, the divider bench, which counted clock edges between output edges, read that first period as 13 clocks.
     - threatens divider_counts in a drawn layout, and delays the detector's first comparison
     - prog_div retimes div_rst to half with a TSPC flop, so the count starts a fixed rising edge of half after the release and the input stage always gets a full low half period, while the output stays gated by div_rst itself. The bench counts each period between the clock edges that caused its two output edges.
     - The blocks bench's divider part releases each N at eight phases over a period of half, prints divider_errors and divider_first_edge_ps (0.05 to 0.42 ps) and fails above 3 ps, at every corner and in ``make wireload`` at wire_scale 2, with tests in ``tests/test_measure_divider.py`` and ``tests/test_divider.py``.
   * - RB3
     - The window margin that DR6 asks for after calibration, at ±25 C and at both supply ends, was not measured, and no bench showed whether codes calibrated at one temperature extreme hold at the other (SR2).
     - hides a loss of lock after calibration
     - The blocks bench prints window_margin_pct at every corner over both supply ends, and the tracking bench prints drift_hold_c at every corner for codes held over the whole temperature range (SR2).
     - The blocks and tracking benches at every corner, with tests in ``tests/test_measure_window.py``, ``tests/test_control_window.py`` and ``tests/test_measure_tracking.py``.

Review of the bias chain for noise
----------------------------------

The bias chain rebuilt for noise (Oscillator plan changes, Bias chain for noise) was reviewed before it was built, from the specification, the plan and that section, by working concrete cases at the worst corner with hand calculations and ngspice scratch decks on the kit's models. The review found no fault in the gate leakage through the filter resistor, the band steps with the filter bypassed, the supply ramp with cal_en low, the loop after trim (5.97 to 6.88 MHz, 58.8 to 61.6 degrees over every corner and N), the overlap and the bottom of the range, and the lock time. It did not work vtoi's own pushing and flicker, the replica loop's stability, the spur, the static phase error, the duty cycle, mismatch or the CPU time. Each fault it showed is entered here with the fix that the built design carries.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - RC1
     - A single vbn copy sinking the reference diode has its drain one Vsg below vdd, moving with it, and the units have 0.24 V of Vsd at ss_hot after their switches, where they carry 79 % of the diode current with gds/I of 1.9 /V. The static current moves 0.37 to 0.97 %/% of supply, so the oscillator pushes +0.31 (ff_cold) to +0.75 (ss_hot) %/% at band 15. The blocks bench at tt measured 0.309 %/% on the first cells.
     - breaks supply_pushing at every corner
     - Three-high self-cascode sinks, units at about 2.8 uA per fin with band switches of 176 fins a unit in their sources, and vtoi's pass device and copy at the same regulated Vsd, so the pushing at bands 0, 8 and 15 came out at most 0.12 %/% at tt and 0.22 %/% at ss_cold (scratch decks on the oscillator points). The first form of this fix still pushed 0.277 %/% at ss_hot, band 0 and the high tap, in the CI run of commit bc0ab8a (failure note on the static band current).
     - supply_pushing at every corner in the blocks bench.
   * - RC2
     - The static current follows the constant-gm reference, +0.35 % per K, and the ring at a fixed current speeds up by about 0.14 % per K, so codes calibrated at 25 C lose the target before 50 C at N = 16, and N = 18 leaves its window at both 0 and 50 C. The blocks bench at tt on the first cells printed window_margin_pct at -31.5 % and drift_hold_c at 13.5 C.
     - breaks the frequency plan's hold of ±25 C at fixed codes (DR6)
     - The static current is vbn forced across 5.6 kOhm, which falls by about 0.04 % per K. At ss, band 8 at the middle tap runs at 4.05 GHz at -40 C and 4.00 GHz at 125 C.
     - window_margin_pct at every corner and drift_hold_c at tt in the blocks bench.
   * - RC3
     - With the filter bypassed the reference diode alone charges the filter capacitor, through its 1/gm and at I_u / C, so the bias is within 1 % only 96 to 155 ns after pll_en, 48 ns short of the start-up run's 200 ns at ss_hot.
     - costs start-up margin
     - Four more diode-and-sink pairs at the reference's density share the capacitor while cal_en is high. The blocks bench at tt measured bias_startup_ns at 64.8 ns, against 179.8 ns without them.
     - bias_startup_ns at every corner in the blocks bench, with cal_en high as the sequencer holds it.
   * - RC4
     - The plan budgeted the vctrl-side shares at 2.6 GHz/V, while the gain at lock is 2.5 to 3.8 GHz/V over the corners. The 13.3 kOhm filter resistor alone gives 1.37 ps at ff_hot against the 1.1 ps line, and vtoi's amplifier and resistor 0.83 to 1.14 ps against the 0.8 ps line.
     - costs jitter margin
     - The filter resistor is 8.2 kOhm, and every share is taken at the gain that the oscillator bench measures at lock. The blocks bench at tt with 10 kOhm and 3.2 GHz/V at lock gave 0.99 ps for the filter and force and 0.96 ps for vtoi.
     - jitter_ps at every corner with each share printed, and the jitter table in Testbenches, section Jitter estimate.
   * - RC5
     - At ss_cold, band 15 and the high tap reach 4.77 GHz, 6 % above 4.5 GHz instead of the 10 % that the plan claims, and 4.65 GHz with doubled wire loads.
     - costs margin on tuning_high
     - The static current of vbn over a resistor does not fall at ss_cold as the constant-gm copy did, and band 15 at the high tap reaches 5.97 GHz there (scratch deck on the oscillator points).
     - fmax_ghz and tuning_high_margin_pct at every corner, and ``make wireload``.
   * - RC6
     - At N = 12 the fast corners need 5.6 to 6.0 uA of pump current and get code 0 (6 uA), with no code left below, at a bandwidth of 6.9 MHz.
     - costs margin on loop_bandwidth
     - The filter resistor of 8.2 kOhm and a 4.4 MHz crossover put the trim on codes 4, 5, 7 and 9 for N = 12 to 18 at the gain counts of the blocks bench at tt.
     - loop_bandwidth at every corner and N in the blocks bench.
   * - RC7
     - No power line holds vtoi's resistor current or band_dac's reference, and the replica's amplifiers add about 0.5 mW, so the plan's 5.7 mW is about 6.0 mW.
     - low
     - The power budget gives the chain's own lines, and the loop bench measures the whole.
     - power_analog in the loop bench at tt, 7.688 mW in the clean-clone CI run of commit 33453d1.

Review of the changes after that review
---------------------------------------

The changes made for RC1 to RC7 and for noise after that review (vbp taken from the replica stage's own low level without the follower, vtail driven by the amplifier without the 2 kOhm, the reference at twice a ring tail, the static current of vbn over a resistor with self-cascode sinks and the fast pairs, and vtoi's regulated pass drain) were reviewed by a second reviewer on the cells of commit 446e069, from the specification, the plan, that section and the cells, with ngspice scratch decks at every corner. It found no fault in the replica loop's and vbp's step response (3 ns to settle and at most 3 % overshoot at ss_hot and ff_cold, kickback under 0.4 mV on isum), in the start-up of every bias loop from a supply ramp (every bias node within 1 % by 62 to 117 ns), in vtoi's and band_dac's headroom at the window top at ss_hot, in the static current over temperature and supply, or in the charge injection when cal_en falls. It did not work the oscillator's pushing in frequency, the band coverage at every corner, mismatch beyond one offset, the noise shares, the closed loop or the resistor of 444 Ohm beyond one operating point.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - RD1
     - The regulation amplifier's PMOS pair, with its inputs one NMOS Vgs below vdd, left its tail 19 to 46 mV of Vsd over the corners, so the tail carried 22 to 35 % of the bias diode's 0.17 to 0.31 mA, and the diode branch burnt the rest.
     - costs the replica share's margin and up to 0.2 mW
     - The first fix, a pair of 256 fins at 84 nm and 3.3 kOhm for about 0.1 mA, still left the tail 53 to 118 mV of Vsd against a Vdsat of 92 to 164 mV, at 0.72 to 0.86 of the diode's current. The pair now runs deep in weak inversion at 512 fins a side and 21 nm, the tail is 1024 fins at 84 nm copying a 512-fin diode, 16 kOhm sets about 60 uA in the tail at tt, and every amplifier device is split into equal instances, because mismatch is drawn per device. The tail then has 115 to 217 mV of Vsd against 66 to 116 mV of Vdsat and carries 0.95 to 1.04 of its share, and it stays 26 mV or more above its Vdsat over 20 seeds (the blocks bench's replica tail part, run on its own at every corner). The regulation loop's least phase margin is 35.7 degrees against 33.7 before (ff_cold, band 0), and the amplifier's input-referred noise falls from 6.0 to 5.7 nV/rtHz at 100 kHz (tt). The failure note on the amplifier tail's headroom gives the attempts.
     - The blocks bench's replica tail part prints replica_tail_vsd_mv, the least Vsd, and replica_tail_current_ratio, the ratio furthest from 1, at both band ends and the window's ends, without mismatch and over 20 seeds, at every corner. It fails when the tail's Vsd is less than 15 mV above its Vdsat. At tt it printed 135.61 mV and 1.5025 (blocks bench, commit 3d7c20b). Its measurement has tests (``tests/test_replica_tail.py``).
   * - RD2
     - When cal_en falls, the off fast switch leaks 3.1 to 4.8 uA at 125 C through the fast diodes into vref, and the units' gate leakage drops 1.1 to 1.6 mV across 400 kOhm, so the static current falls 1.8 to 2.1 % at ss_hot and ff_hot, and the ring 1.05 to 1.24 %, about a quarter of the half-window, over the 20 us after calibration.
     - costs window margin at fixed codes at the hot corners
     - An NMOS on cal_en_b holds the fast pairs' source at vss in tracking, and the filter is 200 kOhm with 100 pF. The static current then moves -0.09 to +0.31 % from calibration to tracking over the corners (scratch operating points at band 15 and the middle tap).
     - window_margin_pct at every corner. The shift itself is not printed by a bench, which stays on the pending list.

Review of the temperature tracking plan
---------------------------------------

The plan's temperature tracking (a slow integral path beside the proportional loop, so that one calibration holds lock from -40 to 125 C) was reviewed before it was designed, from the specification and the plan, by working concrete cases with hand calculations on the recorded figures of the blocks bench. Findings TR3, TR6, TR7 and TR8 concern the fractional-N mode, which is not built yet, and stand in the pending list with it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - TR1
     - Released at the end of calibration with vctrl up to 48 mV from the middle, a tracker with a 40 kHz crossover makes the pump carry C1 dv/dt, a peak phase error of 50 to 63 ps (ff_hot worst) and still -46 to -48 ps after a 250-cycle loop run at ss_cold and ff_hot.
     - breaks static_phase_error and drift_phase_error
     - The tracker's crossover is 2 to 5 kHz, set by its release, and the tracker is held until the first lock after a calibration (drift_hold), so the acquisition transient is not integrated.
     - The tracking bench releases the model's tracker from the calibration's residual at every corner and N and prints drift_phase_error_ps. The loop bench runs both its runs with the tracker in the netlist, released from its zero point.
   * - TR2
     - With codes held and vctrl at the middle, the gain goes as G alpha f / isum, so warmed from ff_cold an added correction takes the bandwidth from 6.4 to 8.2 MHz.
     - breaks drift_loop_bandwidth
     - The correction adds to isum, and the trim law is retargeted from a 4.4 MHz to a 3.7 MHz crossover (TK1).
     - The tracking bench prints far_loop_bw_mhz and far_phase_margin_deg at the far end of the ramp with the held codes.
   * - TR4
     - 158 CPU-minutes of CI plus the new parts exceed the 180 CPU-minutes that land within 120 minutes on a 2-core machine.
     - breaks the CI budget
     - The model's rows are in their own short bench, which the filter fault reruns, and the far-end oscillator points are taken only for the bands that the calibration chose.
     - The CPU table of the README, from the clean-clone CI run.
   * - TR5
     - A signed V-to-I into isum has less degeneration than vtoi, so its noise is at least vtoi's 0.74 to 0.94 ps, not the 0.5 ps budgeted.
     - costs jitter margin
     - The correction's gates sit behind a low-pass, so only their own channel noise reaches the ring.
     - The jitter estimate includes the tracker's .noise as its own source (drift_tracker).
   * - TR9
     - A range of +-0.8 mA covers only tt's 41 mV per 25 C. The worst drift needs 0.97 mA at tt's G and 1.14 mA at the fast corners.
     - costs hold range
     - The range is about +-30 % of isum with 25 % to spare beyond the worst corner and N.
     - The tracking bench prints the correction's range both ways at both ends (tracker_range_low_ma, tracker_range_high_ma) and drift_hold_c at every corner.
   * - TR10
     - A correction that scales only band_dac's static unit cannot reach at band 0, where the static part is under half of isum.
     - breaks drift_hold at the fast corners
     - The correction adds a current to isum behind a low-pass.
     - drift_hold_c and far_loop_bw_mhz at ff_cold and ff_hot, where N = 12 uses band 0 or 1.

Review of the drift tracker
---------------------------

The drift tracker's circuit (``spice/drift_tracker.sp`` and vctrl_force's middle tap, at commit 91e7ff8, before it was wired into the loop) was reviewed by a reviewer who had no part in its design, from the specification, the plan, the built cells and the design note, with ngspice scratch decks of bias_gen and the tracker over 20 mismatch seeds at every corner and scripts on the recorded parameters of the CI run of 33453d1. The review found sound the dual path's stability (f_t of 0.5 to 11 kHz costs under 0.2 degrees against a crossover of 3.1 to 5.2 MHz, and no low-pass sits inside the tracker's loop), the far-end gain's independence from where vctrl settles (within 1.5 % over vmid +-50 mV), the isum switch's leakage in hold (0.26 to 0.72 nA at 125 C, so the calibration's counts see no correction), the charge injection at release (about 0.1 uA of correction), the supply sensitivity (under 0.02 %/% of isum) and the phase error of the ramp itself (about 2 ps). It did not run the release on transistors with mismatch, the start-up and power-down transients, doubled wire loads, the closed loop with the tracker or the fractional-N mode.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - TK1
     - With the trim target left at a 4.4 MHz crossover and the codes held, the far-end bandwidth reaches 8.46 MHz at ff_cold N = 12 and 8.21 MHz at ss_cold N = 12, because the added correction moves the gain by 1.17 to 1.32 times warming and 0.77 to 0.94 times cooling.
     - breaks drift_loop_bandwidth
     - The trim table is regenerated for a 3.7 MHz crossover (``rtl/gen_trim_table.py``), which gives 4.97 to 5.76 MHz after trim on codes 1 to 13 of the recorded parameters of every corner.
     - The model bench prints loop_bw_mhz after trim at every corner, and the tracking bench far_loop_bw_mhz and far_phase_margin_deg at the far end with the held codes.
   * - TK2
     - The correction's positive range is unbounded. After a long loss of lock with vctrl high and auto_recal clear, gm1 winds vdrift down to about 0.1 V in about 1 ms, where the ring at the chosen bands reaches 8.66 to 10.0 GHz at ff_cold, 7.42 GHz at tt N = 18 and 6.89 GHz at ss_cold N = 18, above the 8.51, 7.15 and 6.69 GHz to which the divider is verified. The divider then drops edges and the loop stays out of lock until a new start.
     - breaks lock recovery without auto_recal, no row
     - A clamp of the correction at about +1.3 mA, beyond the largest need with spare (+1.035 mA). The rebuilt tracker bounds it through its source's resistor, at +0.66 mA (ss_hot) to +1.91 mA (ff_cold) at the corners' own temperatures, which covers the largest need at every seed run, though not at one level, because the triode source follows process and temperature.
     - The review of the rebuilt drift tracker (below) found the ring at that bound under the divider's verified frequency while vctrl stays in the window. No bench prints the bound. vctrl above the window stands in ``signoff/pending`` (vtoi-above-window).
   * - TK3
     - With bias_gen's core split into ten instances, I_sink still spans 0.54 to 1.55 times and gm1 0.33 to 3.25 times its nominal over 20 seeds at -40 C, because gm1's tail copies vbn through single weak-inversion devices. f_t then spans 0.77 to 10.8 kHz at ff_cold, the lag behind the 1 ms ramp reaches 110.8 mV at ss_hot (seed 2) against a 116 mV half window, and the range at 125 C keeps only 11 to 15 % to spare at the low seeds.
     - costs window and drift_phase_error margin
     - bias_gen's core and cascode devices are split into ten instances each, which narrows I_sink at ss_hot from 0.21 to 3.27 times to the figures above. The rebuilt tracker copies bias_gen's degenerated core instances and gives every mirror device its own source resistor, so gm1 spans 0.74 to 1.13 and I_sink 0.84 to 1.09 of nominal over 20 seeds at ff_hot (review of the rebuilt drift tracker).
     - The tracking bench prints the worst of 20 seeds for the offset and the zero-point error. The spread of gm1 and I_sink over seeds is not fed to the model, and the item stands in ``signoff/pending`` (tracker-seed-spread).
   * - TK4
     - The tracker's noise share, 0.53 to 0.83 ps in the design's scratch runs and 0.56 to 0.90 ps with the retargeted trim, exceeds the plan's 0.5 ps line.
     - costs jitter margin, jitter holds
     - The rebuilt tracker's degenerated devices deliver about their resistors' noise rather than their shot noise (TV2 below).
     - The blocks bench's jitter estimate, with drift_tracker as its own source, whose share is 0.492 ps at tt, 0.500 ps at ss_hot, 0.433 ps at ss_cold, 0.516 ps at ff_cold and 0.646 ps at ff_hot on the rebuilt tracker (blocks bench, clean-clone CI run of d812f43). The plan line stands in ``signoff/pending`` (tracker-noise-share).
   * - TK5
     - The design note tied hold to cal_en, so on transistors the release would start at cal_en's fall, about 3 us before the model's, and after a failed calibration the tracker would run free.
     - minor, model and circuit disagree
     - txclk_pll has a pin drift_hold, driven by the logic's drift_hold, which holds the tracker until the first lock after a calibration.
     - ``tests/test_netlists.py`` checks that the tracker's hold is drift_hold and not cal_en, and the loop and tracking benches release the tracker from drift_hold.
   * - TK6
     - The tracker draws 1.095 mW at its zero point at ff_hot and about 1.2 mW at the far end, over the plan's 1 mW.
     - minor, power_analog holds
     - The rebuilt tracker takes its currents from copies with a large mirror ratio to the sink, so its reference and feed carry about 0.1 mA instead of the first sink mirror's 0.3 mA.
     - The loop bench prints power_tracker_mw, 0.351 mW (ss_cold) to 0.908 mW (ff_hot) on the rebuilt tracker and 0.542 mW at tt (clean-clone CI run of d812f43). The far end (TV1) stands in ``signoff/pending`` (tracker-power).
   * - TK7
     - The tracker has 231 devices against txclk_vco's 209, so every oscillator point and transistor run would cost up to twice as much.
     - costs the CI budget
     - Without mismatch the benches merge every group of identical instances and stacks into one device (the first tracker's 231 became 40). The rebuilt tracker has 61 devices, and the mismatch runs that carry it (the tracking bench's seeds and the blocks bench's replica tail seeds) run on all of them.
     - The README's CPU table from the clean-clone CI run. The whole run's cost stands in ``signoff/pending`` (ci-cpu-time).
   * - TK8
     - The tracker's branch was cut before the supplies were split by block group, so its one-line change to the force and its planned ports no longer applied.
     - minor, merge
     - The tracker is wired on the split levels, on its own supply group (tracker), so the loop bench prints its power apart from the bias chain's.
     - ``tests/test_netlists.py`` (ports and the in-lock run's supply groups) and power_tracker_mw in the loop bench.

Review of the rebuilt drift tracker
-----------------------------------

The drift tracker rebuilt on degenerated mirrors (``spice/drift_tracker.sp`` at commit c148df0, 58 devices) was reviewed by a reviewer who had no part in its design, from the specification, the plan, the design note and failure notes of that commit and the findings TK1 to TK8 above. The reviewer ran ngspice scratch decks on the tracking bench's deck with the real bias chain and on the oscillator deck with the whole txclk_vco, at all five corners' headers: operating points at the zero point, with vctrl pinned at vdd, at the window top and at 0 V, and with vdrift forced to 0 V, at each corner's own temperature and at the far end; 20 mismatch seeds at ff_hot and at ss_hot; ring frequencies at the correction's bound; ``.noise`` of the currents into isum at tt and ff_hot; start-up from a supply ramp at tt and ff_hot; the release at tt; and the operating point with pll_en low at ff_hot. After the review the design put its core copies under cascodes, doubled the feed of the sink's diodes and added the pull-down of TV5 (commit 89df344, 61 devices), because the blocks bench at ss_hot on c148df0 gave supply_pushing 0.666 %/% against 0.25 (note Supply pushing at ss_hot with the rebuilt tracker). Those changes were not reviewed. The review did not run the power-down and restart as transients (each stopped on a time step too small at pll_en), the release with mismatch, the long loss of lock as a transient, doubled wire loads, the closed loop, seeds at ss_cold or the pump's top reach on vctrl.

The review found TK2 closed while vctrl stays inside the window: the net correction is bounded at +0.66 mA (ss_hot) to +1.91 mA (ff_cold), and with vctrl at the window top and the correction at its bound the ring stays under the divider's verified frequency (6.28 against 7.15 GHz at tt band 8, 5.85 against 6.69 GHz at ss_cold band 8, 7.25 against 8.51 GHz at ff_cold band 6). It found TK3 closed in the tracker's own devices (over 20 seeds gm1 spans 0.74 to 1.13 and I_sink 0.84 to 1.09 of nominal at ff_hot, against 0.33 to 3.25 and 0.54 to 1.55 before), TK7 closed (58 devices against 231), the start-up clean (vdrift within 1 mV of its zero point 14 to 30 ns after the supply ramp ends), the release free of charge dump (0.2 fC over the first 10 us) and the zero point's power under 1 mW at every corner without mismatch (0.36 to 0.89 mW).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - TV1
     - I_sink is fixed, so the tracker's power goes as the zero point's current plus the positive correction. At ff_hot the far end's need of +0.828 mA (N = 18, -40 C) costs 1.14 mW, and the zero point reaches 0.961 mW at the worst of 20 seeds (seed 10).
     - breaks the plan's 1 mW tracker line at ff_hot's far end, power_analog holds
     - Not built. A push-pull correction whose sink falls as the source rises, or less drift at its source.
     - The loop bench prints power_tracker_mw at the zero point. The far end stands in ``signoff/pending`` (tracker-power).
   * - TV2
     - At ff_hot the tracker puts 19.2 pA/rtHz into isum at 1 MHz against band_dac's 15.1 pA/rtHz in the same deck, a share of 0.55 to 0.88 ps against the plan's 0.5 ps.
     - costs jitter margin, jitter holds
     - Not built. The fix of TV1 lowers it, or more voltage on the sink's and source's resistors where headroom allows.
     - The blocks bench's jitter estimate, with drift_tracker as its own source at every corner. The plan line stands in ``signoff/pending`` (tracker-noise-share).
   * - TV3
     - vtoi is not bounded above the window. At ff_cold it gives 12.9 mA at vctrl = vdd, and band 6 then runs at 15.7 GHz with the tracker at its zero point, against 8.51 GHz verified. Whether the pump can pull vctrl that high was not run.
     - breaks lock recovery without auto_recal if the pump reaches the rail, no row
     - Not built. A bound on vtoi's pass current or a clamp on vctrl above the window, and a measure of the pump's top reach.
     - Not built. The item stands in ``signoff/pending`` (vtoi-above-window).
   * - TV4
     - With vctrl pinned at 0 V at ff_hot band 0, vdrift winds to 0.64 V, the source turns off and the sink's 0.61 to 0.72 mA pulls isum from 0.428 to about 0.15 V, so the ring stalls. gm1 needs about 0.5 ms to slew vdrift back.
     - slows lock recovery after a low-side loss of lock, no row
     - Not built. A bound on the negative correction at the band that needs least, or the tracker held at its zero point on loss of lock.
     - Not built. The item stands in ``signoff/pending`` (tracker-sink-stalls-ring).
   * - TV5
     - With pll_en low at ff_hot the sink's gate sits at 0.18 V and the sink takes 172 uA out of isum, which only the bias chain's supply shows.
     - costs power-down current, no row
     - An NMOS of 2 fins on en_b pulls the sink's diode node to vss while disabled, on that low-impedance node so that its leakage in tracking moves the net correction by 0.02 uA (commit 89df344, after the review). In the design's operating point at ff_hot with pll_en low the sink then takes 0.09 uA.
     - No bench prints the disabled current. The design's scratch operating points at ff_hot (note Tracker's sink conducts with pll_en low).
   * - TV6
     - The negative range is thin at the low seeds: at 125 C I_sink falls to 0.608 mA at ss (16 % over the bare need of 0.526 mA) and 0.875 mA at ff (under the 0.913 mA that 25 % to spare asks).
     - costs hold-range margin, drift_hold holds at the seeds run
     - Not built. About 10 % more I_sink at the ss corners, or a smaller need.
     - The tracking bench prints the worst of 20 seeds for the offset and the zero-point error. The range over seeds stands in ``signoff/pending`` (tracker-seed-spread).

Review of the built design at commit af41087
--------------------------------------------

The design as built at commit af41087, with the drift tracker in the loop, was reviewed by one reviewer from the specification, the plan and the project, with short ngspice scratch decks at one corner each (merged cells, mismatch off) and small Icarus runs of the logic. The figures below are the review's; none was run again here. The review found that the divider did not lose count at any point it ran, up to 17.05 GHz of ring at ff_cold: the detector pumps down and the loop leaves the rail. A clean-clone CI run of the same commit, run beside the review's decks, stopped the blocks bench at ss_cold on signoff's 30-minute time-out. The plan therefore splits the benches so that none is long and every fault is short, and the locked limits now judge vctrl_leakage on the leakage bench, jitter on the noise bench, and the new rows on the ripple and start-up benches. None of these benches is built yet; their rows and the pump fault stand in ``signoff/pending``, and the CPU time stands there as ci-cpu-time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - RV1
     - A 10 mV sine on vdd with vctrl held. At tt band 6 (N = 16) the ring pushes 0.104 %/% at 31.25 MHz and 0.177 %/% at 250 MHz, against 0.064 %/% static at that band, and at ss_cold band 15 at the window's top 0.331 %/% at 250 MHz. vtail moves -0.027 mV in the 30 ns after a 1 % step, against -0.099 mV at DC, so the replica loop corrects too slowly. Through the loop at N = 16 that is 7.9 ps peak at tt and 12.7 ps at ss_cold for 10 mV at 31.25 MHz.
     - breaks supply rejection at ripple frequencies, the design's point
     - Not built. The supply reaches vtail with the sign and size of the DC correction, or the tails lose the Vds sensitivity that needs it, chosen by measurement.
     - Not built. The ripple bench, rows ripple_pushing, ripple_pushing_stretch and ripple_jitter. The items stand in ``signoff/pending`` (txclk:spec:ripple_pushing, stretch-rows-not-built, ripple-rejection).
   * - RV2
     - ff_cold, N = 12, band 1, vctrl at vdd. The ring runs at 14.83 GHz and fb at 1.236 GHz, 1.6 times the 763 MHz at which the fb domain is timed, and the watchdog sets ref_lost 124 times in 2 us with the reference running.
     - minor, false status and an untimed domain, no row
     - Not built. vtoi's pass current bounded a little above the control window, which also closes vtoi-above-window.
     - Not built. A bench point with vctrl at vdd at ff_cold N = 12 and 18, and a logic case of a fast fb with the reference running. The item stands in ``signoff/pending`` (fb-rate-at-vdd).
   * - RV3
     - tt band 8, pll_en low with cal_en low and drift_hold high, as the sequencer's idle state drives them. band_dac's filtered gate rises only from 0.275 to 0.547 V over 60 us, and vtoi has no enable, so the bias chain draws 0.97 mA at 10 us and 0.26 mA steady.
     - minor, power-down current, no row
     - Not built. band_dac's filtered gate pulled to vdd while disabled, or its bypass held on in idle, and an enable for vtoi.
     - Not built. A disabled operating point of the bias chain at every corner, printing its supply current. The item stands in ``signoff/pending`` (bias-chain-idle-current).
