Design review
=============

The architecture was read by reviewers who had no part in it, with only the specification and the
architecture in hand. They worked concrete cases by hand and reported faults with a failing case each. A second
reading of the architecture later added two more cases (R8 and R9). Runs at the crossings of the ranges, a review of the design for
them and a review of the landed design added R18 to R27. Every fix below is in the design, and
no limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the typical point at code 64 the DAC spans only 8:1, and code 127 reaches 17.3 to
       18.6 MHz at ss_hot, so the search can't find 20 MHz there.
     - serious
     - gm·Rs = 0.5 at typical, N0 = 14 for a 10:1 span, typical and reset code 30, at least 5%
       to spare at each end of the range at every corner.
     - Rows f0 and f0_uncal in the whole bench; ``make range`` records the AC f0 at codes 0 and
       127 at every corner.
   * - R2
     - A square-law replica can't hold A = gm·R, since the shadow pair sits near weak inversion
       and the triode device in strong inversion. A moves by up to 25% and at ff_cold the
       calibration loop stops oscillating.
     - serious
     - A gain servo on a DC replica of the pair and one triode segment at the same current
       density, current-source loads so the triode devices carry signal current only.
     - Row q at every corner (whole); the osc bench prints A in both modes at codes 0 and 127
       and at the AC-trimmed code and judges start_us; the servo's loop in the loops bench and
       its settling in startup.
   * - R3
     - At ss_cold and 1.62 V no NMOS triode device has gate headroom with its source at vcm.
     - serious
     - pfet_01v8_lvt triode devices in a well tied to their source, vcm near 1.15 V.
     - Every bench at ss_cold; ``make headroom`` records Vds − Vdsat of every device there.
   * - R4
     - The last search decision is finer than one count, so whether the logic keeps the bit
       depends on the window's phase.
     - serious
     - Both edges of osc are counted, and the decide bench judges the logic's bit against the
       transistor waveform inside the logic's own window.
     - decide (row final_bit, every corner), which prints the window's count against the
       target and fails when the model's code is more than one code from the transistors'
       crossing.
   * - R5
     - Switching R_T between modes moves the d-node pole, and with it the offset between the
       oscillation and the bandpass f0, by 1.3%.
     - moderate
     - A is raised by steering a second, always-biased segment onto d, R_T·C_d stays under 50 ps,
       and the pair's overlap capacitance is neutralised.
     - The osc bench prints the offset at codes 0 and 127 and at the AC-trimmed code; row f0.
   * - R6
     - The search error is one-sided and the target is a whole count, which gives −4.04% at the
       lowest codes.
     - moderate
     - A half-unit DAC cell on in filter mode, both edges counted, and the target in half-periods.
     - Row f0 at ff_cold; the logic testbench checks the final code against a frequency model,
       and the sweep bench (row logic_bench) checks the final codes and err of the logic with
       the model over its frequency.
   * - R7
     - A 4-cycle hand-over is shorter than its synchronisers, and a stopped oscillator hangs the
       logic with the filter left oscillating.
     - moderate
     - An 8-cycle hand-over, the counter read at a fixed cycle, err on a count under half the
       target, no wait on the osc domain.
     - ``make logic-stuck`` (osc held low ends with done and err); the logic testbench; the
       sweep bench's stopped oscillation (row logic_bench) and the reset bench's copy with a
       stopped oscillator (row logic_reset).
   * - R8
     - A few millivolts of servo offset against a step of tens of millivolts moves A by many
       percent. With 5 mV against 30 mV, Q reaches 1.25 with one sign, and with the other the
       calibration A falls to 1.89 so the loop never oscillates. Corner runs carry no mismatch.
     - serious
     - The servo's step, replica and error amplifier are sized for the A budget under mismatch,
       and the spread bench prints Q and the calibration-mode A for each mismatch sample.
     - Rows q_mismatch and a_cal_mismatch on the spread bench (10 samples), and the stretch
       rows a_filter_sigma and a_cal_sigma. R10 has the redesign.
   * - R9
     - en falling during a calibration could leave the filter on a trial code (code 64 gives
       about 24 MHz at typical).
     - moderate
     - en low aborts the calibration: cal falls, the code held before the edge is restored and
       done stays low. en must stay high until done.
     - The logic testbench (``make logic-test``) aborts once in every phase and checks the
       restored code.
   * - R10
     - Spread bench at tt, 10 samples: the filter-mode gain spans 0.61 to 4.17 and the
       calibration gain falls to 1.70. The replica pair of two minimum-length units has
       several mV of offset against a 21 mV step; the two error-amplifier tails, the single
       replica loads and the short tail units each add percents.
     - serious
     - The replica pair is one W=160 L=4 device a side at the main pair's current per W/L,
       its R_T is four segments in series so that the error amplifier sees four times the
       signal, the loads are long lvt devices biased from their own diode, every shadow tail
       is a long W=6 L=2 unit on nbias, the amplifier tails are two W=16 L=8 units each, and
       each steered half has ten units (A_cal = 3 afilt). On the schematic at tt the sigma
       of A was 2.1% in filter mode and 1.9% in calibration mode over 10 samples, with one
       tail unit each (not run again since); on the extracted shadow it is 2.6% and 2.5%
       (CI run of commit 648ab04), still over the budget and listed in signoff/pending.
     - Rows q_mismatch and a_cal_mismatch, stretch rows a_filter_sigma and a_cal_sigma
       (spread bench).
   * - R11
     - A start with vcm forced to 1.6 V at ss_cold stays at vcm 1.49 V. The d load-bias
       amplifier's NMOS pair, with its tail near 1.1 V, lost its gain under a pfet_01v8
       mirror diode, so the d loads stayed on and R_T returned their current into vcm, which
       the buffer can't sink.
     - serious
     - The load-bias mirror is pfet_01v8_lvt. Every deck checks its operating point's levels
       and reports a fall-back to a transient operating point; the calibration-mode gain is
       taken with the filter loop opened, because its balanced point is not a DC solution.
     - The startup bench over six power-up orders at every corner, and the level check in
       every deck.
   * - R12
     - The vcm buffer, the flipped follower and the d load bias had no phase margin shown. The
       buffer loop crossed at 25 MHz with 16 degrees, the flipped follower's at 30 MHz with 20.
     - serious
     - The buffer's tail is 2.5 uA and its capacitor 30 x 30 um, for about 2 MHz. The loops
       bench opens each loop, and the replica and servo loops, at codes 0, 127 and the
       trimmed code.
     - Rows loop_pm and cm_pm (loops bench).
   * - R13
     - The spread's calibrated code is an AC trim, so f0_sigma leaves out the mismatch of the
       oscillation's offset.
     - moderate
     - Each sample runs the logic's seven-step search on short calibration-mode runs, with
       the count of a window taken from the oscillation's frequency and the logic's target,
       and its f0, Q and A are taken at that code. The AC trim's code is printed beside it.
     - Stretch row f0_sigma, 1.06% against 1% at the calibrated code in the CI run of commit
       648ab04, and rows q_mismatch and a_cal_mismatch (spread bench).
   * - R14
     - d sat 15 to 20 mV under vcm, 14 tail units a side against 12 load units.
     - moderate
     - Fifteen load units a side for the fifteen tail units that reach it; afilt retrimmed to
       1.08.
     - The level check (d_cm) in every deck; row q.
   * - R15
     - The oscillation runs 12 to 20% under the bandpass f0 and the offset moves with code.
     - serious
     - Not reduced to 1%. The osc bench prints the offset at the trimmed code and splits it:
       the phase-zero frequency of the small-signal calibration-mode loop gives the part of
       the linear lags (about −10% at tt, of which the shadow's 2 degrees is a small share,
       the rest being the follower and the integrators, not split further), and the large
       signal adds the rest (about −5%). That part grows at the lowest codes, where the
       integrators' tails are smallest against an amplitude set by the shadow pair's
       weak-inversion limit. Three attempts (more ota degeneration, a narrower ota pair, a
       lower calibration gain) narrowed the spread on the schematic from 4.0% to 3.0, 3.3
       and 2.5%, each at the cost of the DAC range or the calibration gain's mismatch floor.
     - Row osc_offset (within 1% of the typical offset), listed in signoff/pending with its
       best figure and the three attempts in the failure notes.
   * - R16
     - A code step cut the tail current while the servo waited, so the count after a large
       step came short.
     - moderate
     - The shadow and its servo are biased from nbias, so a code step no longer moves them.
       The step bench runs the 64 to 32 and 64 to 96 steps in calibration mode with the
       logic's kick and settling time, and prints the count error of the first window against
       the settled rate at the new code.
     - Rows code_step_down and code_step_up (step bench, every corner).
   * - R17
     - The model's own terms put its oscillation near 0.985 of the bandpass f0, where the
       transistors run near 0.87, so the model's code would start decide many codes from the
       threshold, where the final decision can't fail.
     - serious
     - The model scales its integrators in calibration mode by k_osc, fitted within half a
       code step to a short calibration-mode transistor run. The cal and decide benches fit it
       at the code where the fitted model crosses the target, the model bench at code 64.
     - Rows final_bit (decide fails when the model's code is more than one code from the
       transistors' crossing) and model_f0 (model bench, which prints the fitted parameters).
   * - R18
     - Calibration at ss, 1.62 V, 85 C with low R and C landed on 20.87 MHz (+4.35%), because the
       oscillation ran 18.1% under the bandpass f0 there against the 14.4% that the count target
       assumed.
     - serious
     - The offset is split one cause at a time on diagnosis copies of the core. The large signal
       made most of the spread, so the follower's d pair now runs on one nbias unit and limits
       the oscillation at 33 to 69 mV (74 to 113 mV before). The count target is 223, from
       the middle of the offsets at the corners and the two crossings.
     - Rows f0 and q of signoff/crossings.toml (whole bench at this crossing); ``make
       crossings`` at all sixteen crossings.
   * - R19
     - At ff, 1.98 V, 85 C with high R and C the filter oscillated but osc stayed at vdd, so
       every window counted nothing and the search ended at code 127 with err.
     - serious
     - The limiter's comparator output co could fall only to 1.02 V there, above the kit
       inverter's threshold. A common-source pfet with a switched 10 uA sink replaces it.
     - Rows limiter_edges, limiter_duty and limiter_off (limiter_duty bench, every corner and
       both crossings); rows f0 and q of signoff/crossings.toml.
   * - R20
     - The follower's lag was taken to lift the bandpass peak and leave the oscillation at ω0.
     - serious
     - The split shows the other way round: an ideal follower moves the peak by 0.5 to 1.7% but
       the calibration loop's phase-zero frequency by 5.6 to 7.2%. The follower's share of the
       offset is 5.2 to 6.0% and spreads 0.8% over tt and the two crossings.
     - ``make offset`` (doc/runs/offset.md); the osc bench prints the follower's lag beside the
       offset at every corner.
   * - R21
     - Feeding the shadow's tails from ntune would widen the d lag's spread and needs a servo range
       that is not there.
     - serious
     - Not done: the shadow's tails stay on nbias. The d path's share of the offset is 1.0 to
       1.1% over tt and the two crossings.
     - ``make offset``.
   * - R22
     - A calibration-mode damping weight of 0 oscillates with the shadow off.
     - serious
     - Not used: the damping weight stays 2 in both modes.
     - osc bench at every corner (start and amplitude).
   * - R23
     - The budget left out the offset under mismatch (about 1% sigma of offset at tt).
     - serious
     - The spread bench prints each sample's offset and the follower's lag at its calibrated
       code.
     - Stretch row f0_sigma (spread bench).
   * - R24
     - A crossing added as a corner of the filter's configuration would run every row there.
     - moderate
     - The two crossings are the corners of signoff/crossings.toml, with the whole, osc and
       limiter benches and their rows only.
     - signoff/crossings.toml in CI.
   * - R25
     - Mirror copies in the follower and the shadow were drawn at other finger widths than their
       masters, and LVS passed because it compares merged widths. The follower's tails ran 22%
       under the schematic at ss_cold and hp sat 74 mV above vcm.
     - serious
     - Every copy is drawn with its master's finger and L, and the schematic writes every finger
       as a device.
     - fdccii and shadow configurations (LVS, leaf rows); the startup bench's level check.
   * - R26
     - decide judged the logic's bit against a recount of the same window, so it failed only if
       the counter or the compare was broken.
     - serious
     - The bit is judged against the settled transistor count at the trial code, with a dead
       band of one count either side of the target, and the margin is printed.
     - Row final_bit (decide bench); tests/decide.tcl.
   * - R27
     - A transient operating point was accepted in AC and operating-point decks.
     - serious
     - Every DC or AC analysis that falls back is solved again by Newton alone from that state,
       or the bench fails; a transient that falls back is accepted only with its levels read at
       its first point.
     - Every command bench; tests/bench.tcl.
   * - R28
     - With the dac, bias and limiter on their schematics and the nets between the core's leaves
       on estimated loads of 5 to 10 fF, no figure of the filter came from drawn layout alone.
     - serious
     - Every analog block is drawn and simulated extracted. The core's top level is drawn, and
       the loads between its leaves are extracted from it into spice/core_wires.spice.
     - signoff/core.toml (DRC, LVS, the rebuilt wire loads, Q of the drawn core); every filter
       bench.
   * - R29
     - The first drawn core coupled 57 fF between bpp and bpn and 20 fF between lpp and bpn over
       a 570 um channel.
     - serious
     - Two rows of leaves about a shielded channel, each pair two tracks apart, columns 1.4 um
       apart.
     - Hierarchical extraction of the core (make wires); the osc and whole benches.
   * - R30
     - Two DAC units that trade places keep LVS matched.
     - moderate
     - The DAC's units are checked against the array's centre from the drawn layout.
     - ``make dac-centroid`` and its planted swap.
   * - R31
     - The datasheet asked for calibration again only after temperature moves, but f0 at a held
       code also moves with supply.
     - serious
     - Datasheet: calibrate with supply settled and after it moves.
     - No bench moves the supply at a held code.
