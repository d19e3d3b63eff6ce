Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults that they could show. The table
keeps each failing case, its fix, and the test or run that now covers it. A second reading of
the plan added cases 11 and 12, and the first simulations of the search added case 13.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Calibrated S21 spread. gm1 follows 1/Rb, and the MIM in Ct moves the same way at the
       paired res and cap corners, so passives alone spread the gain by 1.6 to 2.1 dB.
     - fatal
     - Gain centred at 11.0 dB. Rd of res_high_po at Rb's width carries 35 to 45% of the tank
       loss, the input resistance sits near 60 ohm, and MIM is at most 30% of Ct.
     - ``make size`` prints the gain's sensitivity to the res and cap corners (-0.06 to
       +0.25 dB, -0.40 dB at cap low). The calibration rows span 10.55 to 11.24 dB over the
       three corners (sign-off run, schematic). The spread goal over the calibration and model
       rows waits for the model (listed in signoff/pending).
   * - 2
     - Stopping at the first failed step loses up to 0.7 dB at a loaded Q of 3.
     - serious
     - The best value is held on one cap, the climb stops after two successive failures and
       restores the best code.
     - cal_loss and cal_mismatch rows; tests/test_fsm_climb.py from every start code.
   * - 3
     - A fast bank edge kicks the tank by about 0.5 V and the detector keeps the overshoot.
     - fatal
     - Bank gates are fed through res_high_po for edges of at least 10 ns, and det_reset clears
       the detector and the free hold cap in cycle 0.
     - The detector bench's code-change case; cal_loss.
   * - 4
     - At -30 dBm a 2 mV error is 0.34 dB, and at -20 dBm the detector compresses.
     - serious
     - Bench carrier at -25 dBm, tank swing budget of 120 mV to 0.4 V peak.
     - Not built yet: the recorded sweep over carrier levels and corners (listed in
       signoff/pending).
   * - 5
     - The startup row could not see a start-up that never fires or never releases.
     - serious
     - settle_us is measured against the end current, prints the run length when that current
       is more than 20% off its design value or the start-up branch still draws 1 uA, and
       prints 0 when the bias has settled by the 90% point. The constant-gm bias holds gm1, so
       its current follows mobility and Rb, from 0.97 mA at ss, -40 C to 2.41 mA at ff, 85 C
       (startup bench, schematic). The design value is therefore the operating point at the
       same corner and temperature (1.54 mA at tt), and a design value outside 0.6 to 3 mA
       also prints the run length.
     - startup row; the planted fault that removes the start-up device.
   * - 6
     - Hold and compare on one edge can swap between ss cold and ff hot.
     - serious
     - The free cap opens on the falling edge in cycle 2 and compare rises 25 ns later.
     - rtl/tune_fsm.sv registers the hold on the falling edge. The FSM's own bench that checks
       the edge order is not built yet (listed).
   * - 7
     - ngspice gives the 50 ohm source the circuit temperature, so NF at 85 C reads low.
     - serious
     - The source and load resistors are noiseless and NF is 1 + v_n^2/(4 k 290 K R_s) from
       the input-referred noise of the rest, which refers NF to a 290 K source.
     - nf row; tests/test_rf.py on a matched 6 dB pad at 27 and 85 C.
   * - 8
     - The detector output reaches 1.6 V at ff, 1.9 V, 85 C, -20 dBm, outside the comparator's
       range and beyond NMOS hold switches.
     - serious
     - Transmission-gate hold switches and a comparator common-mode range from 0.9 V to
       vdd - 0.2 V.
     - The detector and comparator benches at both extremes.
   * - 9
     - CI time left no room for the planted faults.
     - below serious
     - Faults counted at their rerun cost, transients stop 0.3 us after done at 25 ps.
     - CI wall time, recorded in the README.
   * - 10
     - Strict alternation of the hold caps lost the start value after a reversal.
     - below serious
     - The caps swap roles only when a new value beats the best.
     - tests/test_fsm_climb.py.
   * - 11
     - One false win in the first direction ended the search. From start 12 with the best at
       code 9 and a loaded Q of 3, code 13 can win on a 0.25 dB error, 14 and 15 then fail,
       and code 13 is kept, 0.55 dB down.
     - serious
     - After the first direction ends, the other side of the start is always searched against
       the held best. No code repeats, so the worst case stays at 67 cycles.
     - tests/test_fsm_climb.py runs every start code against best codes 2 to 13 at loaded Q of
       3 and 3.5 with +2 and -2 mV comparator offset. The model's run from every start waits
       for the model.
   * - 12
     - Two S21 rows read one figure, and a bench that printed one value per run would hide
       the spread between start codes.
     - serious
     - The calibration bench prints s21_db once for each start code, so the minimum and
       maximum rows each see every value.
     - The calibration bench prints two s21_db lines a run, and the s21 and s21_top rows of
       the sign-off run report every value from both start codes.
   * - 13
     - A decision error of one sign toward each new sample (droop of the held best, kickback
       that builds up on it) lets a chain of false wins walk the code down the slope. At
       2 mV and 8 mV/dB the loss reaches 0.87 dB.
     - serious
     - None in the logic yet. The one-signed part of the decision error must stay under 1 mV
       at 8 mV/dB, where every case holds 0.5 dB.
     - tests/test_fsm_climb.py: the 1 mV cases pass, the 2 mV cases are a listed miss.
