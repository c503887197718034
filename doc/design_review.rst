Design review
=============

The architecture was read by reviewers who had no part in it, with only the specification and the
architecture in hand. They worked concrete cases by hand and reported faults with a failing case each. A second
reading of the architecture later added two more cases (R8 and R9). Every fix below is in the design, and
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
     - Row q at every corner (whole); the osc bench prints A in both modes at codes 0, 64 and
       127 and judges start_us; the servo's loop in the loops bench and its settling in startup.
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
     - decide (row final_bit), not built yet.
   * - R5
     - Switching R_T between modes moves the d-node pole, and with it the offset between the
       oscillation and the bandpass f0, by 1.3%.
     - moderate
     - A is raised by steering a second, always-biased segment onto d, R_T·C_d stays under 50 ps,
       and the pair's overlap capacitance is neutralised.
     - The osc bench prints the offset at codes 0, 64 and 127; row f0.
   * - R6
     - The search error is one-sided and the target is a whole count, which gives −4.04% at the
       lowest codes.
     - moderate
     - A half-unit DAC cell on in filter mode, both edges counted, and the target in half-periods.
     - Row f0 at ff_cold; the logic testbench checks the final code against a frequency model.
   * - R7
     - A 4-cycle hand-over is shorter than its synchronisers, and a stopped oscillator hangs the
       logic with the filter left oscillating.
     - moderate
     - An 8-cycle hand-over, the counter read at a fixed cycle, err on a count under half the
       target, no wait on the osc domain.
     - ``make logic-stuck`` (osc held low ends with done and err); the logic testbench.
   * - R8
     - A few millivolts of servo offset against a step of tens of millivolts moves A by many
       percent. With 5 mV against 30 mV, Q reaches 1.25 with one sign, and with the other the
       calibration A falls to 1.89 so the loop never oscillates. Corner runs carry no mismatch.
     - serious
     - The servo's step, replica and error amplifier are sized for the A budget under mismatch,
       and the spread bench prints Q and the calibration-mode A for each mismatch sample.
     - Rows q_mismatch and a_cal_mismatch on the spread bench (10 samples), unmet and listed
       in signoff/pending.
   * - R9
     - en falling during a calibration could leave the filter on a trial code (code 64 gives
       about 24 MHz at typical).
     - moderate
     - en low aborts the calibration: cal falls, the code held before the edge is restored and
       done stays low. en must stay high until done.
     - The logic testbench (``make logic-test``) aborts once in every phase and checks the
       restored code.
