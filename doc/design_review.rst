Design review
=============

The plan was reviewed before any design work, from the requirements and the plan alone, by working concrete cases through it. Each finding below is one failing case with its fix, now part of the design, and the test or run that covers it. A cover marked pending names the bench that will carry it, and the item stands in ``signoff/pending`` until then.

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
     - Filter built as planned (``spice/loop_filter.sp``). Pending: unit test of the bandwidth measure and the model's -3 dB, crossover and margin at 5 corners x 4 N (blocks bench, model).
   * - DR2
     - A constant-gm pump current goes as 1/R to 1/R^2 and T^0.7 to T^1, so Icp R is never trimmed and the crossover spans 3.3 to 7.7 MHz after trim.
     - breaks loop_bandwidth
     - vbn_pump sinks k vdd/R through a resistor of the filter's kind, and the taps are fractions of vdd.
     - By structure in ``spice/bias_gen.sp``. Pending: Icp R/vdd for every corner (pump bench) and loop_bandwidth at the five corners.
   * - DR3
     - The divider is released only after calibration, so every search window counts 0, band 15 is kept and the trim table is indexed out of range.
     - breaks calibration
     - div_rst is released after the 64-cycle bias wait and pulsed for one cycle before the PFD is released.
     - Pending: logic bench (every search window counts more than 0, band within one code at each N).
   * - DR4
     - At ff with N = 12 every bit drops and band 0 is never counted. At ss with N = 18 band 15 counts 62 at mid control though it reaches 4.54 GHz at the high tap, so fail is set falsely.
     - breaks calibration
     - Band 0 is counted in its own window, band 15 has no next band, and fail is judged from the 256-cycle counts at the window's ends.
     - The loop bench's stand-in search follows these rules. Pending: logic bench cases at both ends.
   * - DR5
     - A ring pinned 0.3 % slow counts 64, 64, 64, 64, 63 and sets lock, and a stopped reference stops every window, so lock stays set.
     - breaks lock detection
     - Lock is cleared by any window that is not 64, a watchdog in the fb domain sets ref_lost after 16 fb cycles without a reference toggle, and auto_recal restarts calibration.
     - Pending: logic bench (pinned-slow ring, stopped reference, 1 ms of clean lock).
   * - DR6
     - Half a band step plus one 64-cycle count uses 187.5 MHz of a 225 MHz half-window at tt and leaves 7.6 MHz at the slow end, less than supply pushing alone.
     - breaks lock after calibration
     - One band spans about 2.5 steps, the final choice uses the 256-cycle counts, and drift beyond the window is caught as loss of lock.
     - The oscillator part of the blocks bench measures the band span and overlap. Pending: the window margin left after calibration at each N at plus and minus 25 C and 5 % supply (blocks bench).
   * - DR7
     - 8-fin shared bias diodes give a relative flicker noise near 3e-9 at 1 Hz, 2.8 to 3.7 ps alone and 4.6 ps in total.
     - breaks jitter
     - A 1 ps budget line for the isum chain, shared devices of 50 to 200 fins at twice the minimum length, and the isum noise added through the measured df/dI.
     - By structure: the 64-fin replica diode, 128-fin vtoi mirror and the large band_dac and bias_gen mirrors. Pending: known-answer test of the noise integration and ``make noise`` (model).
   * - DR8
     - A 115 to 160 ps reset overlap and 10 mV per device give a pump offset sigma of 8 to 16 %, so the worst of 20 seeds is 29 to 69 ps.
     - breaks offset_mismatch
     - Each source position is 9 or more degenerated instances, and the reset overlap is the shortest that holds dead_zone, with own flip-flops.
     - By structure in ``spice/pump.sp`` and ``spice/pfd.sp``. Pending: static_offset_ps for 20 seeds at the window's ends and middle, and the overlap and sign unit tests (pump bench).
   * - DR9
     - Forcing through R into C1 from 12 kOhm gives a 343 ns time constant at ss_hot, and a stiff 2 kOhm gate leaks 50 to 80 nA at ff_hot.
     - breaks loop_bandwidth or static_phase_error
     - Buffered taps drive vctrl and vc1 through 2 kOhm or less, with a 16-cycle settling wait, and T-switches with the middle node held at vctrl keep the leak under 5 nA.
     - By structure in ``spice/vctrl_force.sp``. Pending: leakage_na at the window's ends and middle (pump bench), force resistance and tap error (blocks bench).
   * - DR10
     - With a 100 ps step, a static offset difference of 3 ps or a start 1.3 MHz off uses the whole 20 % of model agreement.
     - breaks model_agreement
     - A 400 ps step, each run compared about its own final value over the first 100 cycles, the model started from the transistor run's vctrl and frequency, and mismatch only where a bench sets it.
     - The loop bench applies the 400 ps step and runs with mismatch = 0. Pending: the measure's unit tests and model_agreement at all five corners.
   * - DR11
     - The closed loop on transistors may pass 30 minutes a corner, so a time-out fails five rows at once.
     - breaks the closed-loop rows
     - The first loop measures steps, iterations and CPU time, and the specification's two runs serve where the full run passes 25 CPU minutes.
     - The loop bench prints cpu_s, steps and newton_iterations at every corner.
   * - DR12
     - The Gray counter runs at 360 to 600 MHz during the search, above the 250 MHz the flow would time.
     - costs timing margin
     - The flow times fb_clk at 650 MHz.
     - Pending: flow bench slack at both Liberty corners.
   * - DR13
     - A write to n_sel while locked moves the target by 500 MHz against a window of plus and minus 275 MHz.
     - breaks lock
     - n_sel takes effect only at the next start.
     - Pending: logic bench case.
   * - DR14
     - A swing reference taken as a fraction of vdd gives about -1 %/% of pushing.
     - breaks supply_pushing
     - The replica forces its low level to vbp, the symmetric-load condition, with no vdd-ratio reference.
     - By structure in ``spice/replica_bias.sp``. supply_pushing is printed by the oscillator part of the blocks bench at every corner and is not met yet (0.33 to 1.21 %/% over the four corners measured), so it stays pending.
