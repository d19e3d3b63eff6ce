Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults that they could show. The table
keeps each failing case, its fix, and the test or run that now covers it. Cases S1 to S3
came from a second reading of the plan and from the first simulations of the search. Cases
11 to 16 came from the review of the first landing, and cases D1 to D9 from a fresh review of
the redesigned detector and comparator.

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
   * - S1
     - One false win in the first direction ended the search. From start 12 with the best at
       code 9 and a loaded Q of 3, code 13 can win on a 0.25 dB error, 14 and 15 then fail,
       and code 13 is kept, 0.55 dB down.
     - serious
     - After the first direction ends, the other side of the start is always searched against
       the held best. No code repeats, so the worst case stays at 67 cycles.
     - tests/test_fsm_climb.py runs every start code against best codes 2 to 13 at loaded Q of
       3 and 3.5 with +2 and -2 mV comparator offset. The model's run from every start waits
       for the model.
   * - S2
     - Two S21 rows read one figure, and a bench that printed one value per run would hide
       the spread between start codes.
     - serious
     - The calibration bench prints s21_db once for each start code, so the minimum and
       maximum rows each see every value.
     - The calibration bench prints two s21_db lines a run, and the s21 and s21_top rows of
       the sign-off run report every value from both start codes.
   * - S3
     - A decision error of one sign toward each new sample (droop of the held best, kickback
       that builds up on it) lets a chain of false wins walk the code down the slope. At
       2 mV and 8 mV/dB the loss reaches 0.87 dB.
     - serious
     - None in the logic yet. The one-signed part of the decision error must stay under 1 mV
       at 8 mV/dB, where every case holds 0.5 dB.
     - tests/test_fsm_climb.py: the 1 mV cases pass, the 2 mV cases are a listed miss.

Review of the first landing
---------------------------

The first landing was reviewed on the schematic: a clean-clone sign-off run, a sweep of the
sparam bench over the corners, the calibration at crossings with five mismatch seeds at ss,
the hold waveforms, the netlists, a newcomer's run of every make target and an independent
implementation of equations (1) and (3). No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Calibration under mismatch at ss, -40 C, 1.7 V ended at codes 0 and 15 against a best
       code of 3 (loss 0.71 and 4.7 dB). The transmission gate cut off near 0.89 V, so the
       held value was the gate's cut-off level, and hold A and B differed by up to 12 mV.
     - fatal
     - New detector: the follower's gate is AC-coupled from the tank and biased from a
       replica, low-threshold transmission gates hold a level inside their strong range,
       and the reset pulls to a diode floor with the sink cut. Both hold caps take the
       start value in the FSM's measure step.
     - cal_mismatch at tt, ss and ff (five seeds each, worst loss 0.12 dB, signoff sim on
       the extracted core); ``make blocks`` (doc/blocks.rst).
   * - 12
     - The StrongARM's 100/1 pair pulled both holds down by 170 to 480 mV at each decision.
     - serious
     - Each hold cap drives its own 80/1 NMOS follower, and a PMOS preamplifier sits ahead
       of the latch, so no gate charge is drawn from the caps.
     - strongarm_tb and peak_detector_tb at every corner with five seeds (``make blocks``);
       cal_mismatch. The comparator still misses at ss at the low end of its common-mode
       range (offset up to 10 mV at 0.8 V), which the -30 dBm carrier run shows; listed in
       signoff/pending.
   * - 13
     - S21 9.97 dB at ss transistors, res high, cap low, -40 C, 1.7 V.
     - fatal
     - C2 of 6 pF so the tap follows C1:C2, M1 at W = 200, L = 0.5 so gm1 follows the bias
       over temperature, a larger load share. Ld trimmed to 11.7 nH for the drawn tank.
     - ``make crossings`` (doc/crossings.rst): worst 10.39 dB on the extracted core over
       the 32 crossings; s21 and core_s21 rows.
   * - 14
     - After done the follower's gate rode on the tank with its source at ground (2.36 to
       2.51 V), and the off bank switches saw 2.2 to 2.3 V drain to gate.
     - serious
     - No gate on the tank (AC-coupled follower, reset to a floor); the off bank nodes
       are biased at 0.55 vdd from a decoupled divider.
     - ``make carrier`` (doc/carrier.rst) prints the worst terminal pair of each device
       on the tank.
   * - 15
     - A fresh clone could not run ``make cal`` or ``make test``.
     - serious
     - The Makefile builds its own environment in build/venv on first use; figures print
       before any plot.
     - a clean-clone run of ``make cal START=0`` with an empty HOME, and .ci/run.
   * - 16
     - ``make size`` set equation (1) against the impedance at rf_in and read the
       correlation term of equation (3) as always positive.
     - minor
     - Both equations are set against ngspice on their own reduced circuit at the same
       operating point; the correlation term is 2 Re{c* Hd Hg*}.
     - tests/test_equations.py (both long-channel limits); ``make size``.

Review of the redesigned detector
---------------------------------

A fresh reviewer ran the detector and comparator of an intermediate version (a shared-tail
NMOS preamplifier straight on the hold caps) against the revised budgets, with its own
benches and one whole-circuit calibration.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The search stopped at its start code at tt and ss (loss up to 2.5 dB). The preamp's
       shared tail lifted the held cap by 13 to 15 mV when the other cap rose, and the
       first reading after the long reset was 7 to 10 mV high.
     - fatal
     - A follower for each cap ahead of the preamplifier; the sink is cut during reset so
       the reset level does not depend on its length; both caps track in the measure
       step.
     - cal_loss, cal_mismatch at every corner.
   * - D2
     - The kept cap followed 18 to 22% of every change on the free one.
     - serious
     - Per-cap followers; the caps see no shared node.
     - peak_detector_tb a_to_b figure, cal_mismatch.
   * - D3
     - Follower gate-source 2.07 to 2.24 V with a 0.6 V swing, before and after done.
     - serious
     - Reset to a diode floor instead of ground; gate bias from the replica.
     - peak_detector_tb follower figures; ``make carrier``.
   * - D4
     - Decision error summed linearly 2.8 to 3.2 mV (offset 3 sigma up to 3 mV at ss).
     - serious
     - Larger follower and preamplifier devices (80/1 NMOS, 100/4 PMOS) and a preamp gain
       near 8.
     - strongarm_tb offsets over five seeds at every corner (``make blocks``).
   * - D5
     - Calibration transient 189 CPU s at tt for a 5.43 us run.
     - serious
     - Multi-finger bias and extracted devices, buf_1 control buffers (doc/failures_calibration.rst).
     - the CPU time printed by the calibration bench; still over 120 s, listed.
   * - D6
     - Phase repeatability 0.21 to 0.36 mV.
     - minor
     - Two-pole ripple filter.
     - peak_detector_tb repeat figure.
   * - D7
     - The comparator bench's common mode and ideal bias did not cover the real range.
     - minor
     - strongarm_tb runs at 0.8, 1.05 and 1.3 V with the bias of the detector's mirror.
     - ``make blocks``.
   * - D8
     - Differential kick during the decision 0.53 to 0.59 mV.
     - minor
     - The followers take the kick; the residual after the decision is what the held
       values keep.
     - strongarm_tb kick figures.
   * - D9
     - Detector and comparator current 134 to 141 uA at ff.
     - minor
     - None yet; the power row holds at tt, where it is judged.
     - power row.


Review of the model and the flow
--------------------------------

Before the model and the FSM's flow were built, a fresh reviewer got their plan and the
requirements, and refitted the plan's fits to a trial run of its decks at tt, 27 C, 1.8 V
on the extracted core. Items M1 to M9 are the faults that the review showed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - One resonance a code over the band read 10.75 dB at code 0 where the sweep gives
       9.99 dB, and moved the best code from 5 to 3.
     - serious
     - The input match is a second, fixed resonance in the gain equation; one fit over
       every code, with 866 MHz weighted; the bench fails beyond 0.25 dB at 866 MHz.
     - model bench (gain fit printed at every point); tests/test_model_fit.py.
   * - M2
     - A quadratic in dB for the held level left 17 mV of error and a negative slope
       under 0.09 V of tank swing.
     - serious
     - Linear detection above a knee, square law below it; the bench fails on a curve
       that does not rise or misses a hold by 2 mV.
     - model bench; tests/test_model_fit.py.
   * - M3
     - One offset at one common mode: at ss seed 3 the offset runs from -10.0 to +6.7 mV
       over 0.8 to 1.3 V, and a bisection that ends at its bound reports the bound.
     - serious
     - Offset at the lowest and highest held levels of the search, interpolated on the
       common mode; the bound widened to 30 mV, and an offset at the bound fails.
     - model bench; tests/test_model.py (offset against common mode).
   * - M4
     - In a mismatch sample the block decks draw other devices than the whole circuit,
       so model_error_db would compare two dies.
     - moderate
     - The calibration bench runs the model at the corner alone and says so in the
       samples.
     - calibration bench output.
   * - M5
     - The model in all 18 calibration runs and a fault on the model bench would take CI
       to about 196 CPU minutes.
     - moderate
     - M4's fix; the detector deck at 50 ps steps and the comparator's at 20 ps (same
       figures within 0.4 mV common and 0.05 mV A to B, and the same offsets), and the
       comparator deck run once for each end of the held range, both at once: about
       55 CPU s and 38 s of wall time a model point.
     - CI time in the README.
   * - M6
     - Repeatability from one A and one B hold an amplitude sees two of the five carrier
       phases of the FSM's steps.
     - moderate
     - None in the model: it draws the fit's whole residual spread at every hold. The
       detector's own repeatability stands listed (budget:detector_a_to_b).
     - peak_detector_tb repeat figure (``make blocks``).
   * - M7
     - The fsm bench leaves out the one-signed 2 mV error toward each new sample, the case
       known to fail.
     - moderate
     - Kept as the listed miss of tests/test_fsm_climb.py and signoff/pending; the fsm
       bench's ±2 mV are fixed offsets, as its row names.
     - tests/test_fsm_climb.py (strict xfail).
   * - M8
     - The block benches' kick figures are peak swings (up to 0.89 mV); stepping the held
       best by them every compare walks it by 1.7 mV in a direction.
     - moderate
     - The model takes the residual left after the decision, for each decision.
     - benches/model_comparator.sp.
   * - M9
     - X on start_code passes to code while rst_n is low; a clock edge on the 2 us
       release is a race in Icarus.
     - minor
     - The reset test makes start_code known before its first sample; the model's clock
       rises at 25 ns, 75 ns and so on.
     - fsm bench (unknown_outputs), model harness.

Review of the drawn core and of the plan for it
-----------------------------------------------

The third landing was reviewed with its waveforms, mismatch seeds at ss and ff, and
signoff's own RC extraction of the drawing (cases 17 to 26). The plan for the RF-grade
core, the wider carrier range, the status output and the high-linearity mode was then
reviewed by a fresh reviewer (cases 27 to 31).

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - M1's 40 fingers hung on a thin strap fed from one end, about 500 ohm effective,
       which no capacitance-only netlist sees (S21 -0.83 dB at tt on the RC extraction).
     - fatal
     - Redrawn: 80 fingers of 2.5 um, each contacted by its own cut block, a metal 4
       gate bus from Cin along the whole strap (3.7 ohm with the fingers' own poly, about
       0.9 ohm of feed). The core is signed off on the RC extraction.
     - core_s21 and core_s21_budget in signoff/lna_core.toml; fault m1_gate_end_fed;
       doc/layout.rst.
   * - 18
     - C2 and the bank switches returned to vss through single vias and long thin rails.
     - serious
     - Via rows round every bottom plate, a 4 um metal 3 and 4 switch strap into C2's
       plate, a bridged metal 3 dummy ring for Cb and Cf, vss pins on three edges.
     - Returns table in doc/layout.rst; core_s21 on the RC extraction.
   * - 19
     - Magic counts the metal 4 to metal 3 overlap under every capm on top of the MIM.
     - serious
     - Confirmed from the tech file and the extraction. The corrected netlist is the own
       check; the tank is not yet re-centred on it.
     - ``make mim-check`` (doc/layout.rst); mim:overlap and mim:tank_centre in
       signoff/pending.
   * - 20
     - The comparator fired before its preamplifier settled, about 2 mV against every
       new sample.
     - serious
     - Preamplifier and followers at four to six times the current (commit 5874a3f).
       The residual at compare is under 0.1 mV at tt but not at ss and ff.
     - strongarm_tb on the calibration's hold sequence (``make blocks``,
       doc/blocks.rst); budget:preamp_settling; tests/test_fsm_climb.py.
   * - 21
     - The loop ended far from the best code below -30 dBm with done asserted.
     - serious
     - The first hold after the long reset is thrown away and the search measures on
       hold cap A; the status output tuned.
     - ``make carrier`` over -35 to -15 dBm (doc/carrier.rst); cal_loss_35, cal_s21_35
       and cal_tuned in CI; carrier:-35dbm_mismatch in signoff/pending.
   * - 22
     - Gate-bulk and source-bulk were never read, and the read-out window was not steady
       state.
     - serious
     - Every pair of every 1.8 V device on or coupled to the tank, read at least 1 us after
       done.
     - The stress table of ``make carrier``; budget:stress_follower_gate_bulk.
   * - 23
     - The detector's bias source was out of saturation at ff and the comparator's
       sinks had 20 mV of margin at ss.
     - serious
     - Margins printed by the block benches. A gate shift over an lvt diode met the
       headroom there but lost up to 1.62 dB in ff mismatch seeds in CI, so the first
       landing's bias stays and the case is open.
     - peak_detector_tb and strongarm_tb margins (doc/blocks.rst); budget:detector_headroom.
   * - 24
     - Ports inside the cell, a 384 by 95 um strip, M3 apart from M1 without dummies,
       an open ring.
     - serious
     - Three-column floor plan, 202 by 113 um, ports on the edges, M3 in M1's row with
       dummies, a closed ring.
     - doc/layout.rst and its plot; LVS and DRC in signoff/lna_core.toml.
   * - 25
     - make bench failed on a fresh clone, no pending list in CI, bridge levels fixed at
       1.8 V, power_mw counted the bench's clock, K alone, a stale bias_gen bench, a wide
       blocks table.
     - minor
     - Each mended; mu is printed beside K; the bias_gen bench is removed.
     - ``make check`` prints signoff/pending; the sparam bench's mu row; doc/blocks.rst.
   * - 26
     - The only layout fault was one that LVS catches.
     - minor
     - A fault that feeds M1's gate along the li1 strap from one end, clean in DRC and
       LVS.
     - m1_gate_end_fed in signoff/lna_core.toml (core_s21 on the RC extraction).
   * - 27
     - A 5 ohm gate feed costs 0.37 dB, and the unmerged RC netlist costs about 290 CPU s
       a transient.
     - serious
     - Gate feed about 0.9 ohm; the whole circuit runs the reduced netlist with lumped
       resistances, checked against the RC netlist in the core's configuration.
     - core_reduced bench and its rows (lna_core:spec:reduced_s21 listed, 0.14 dB at tt).
       The crossings were not rerun on the reduced netlist in this change.
   * - 28
     - M2's drain-bulk cannot meet 1.98 V at -15 dBm in this architecture.
     - fatal as written
     - Oxide pairs at 1.98 V; drain-bulk and source-bulk held to the kit's junction
       rating.
     - The stress table of ``make carrier``.
   * - 29
     - At -35 dBm the detector's 2 to 4 mV/dB gives 0.5 to 0.95 dB of resolution.
     - serious
     - Not met: the detector gives 1.8 to 3.7 mV/dB at 70 mV, and an ideal peak detector
       gives only 8.1 mV/dB there, so the decision error must fall under 1 mV. A
       comparator with a fixed output level and stored offset is proposed, not built.
     - peak_detector_tb 70 mV case; budget:resolution_35dbm.
   * - 30
     - A status that says only "a rise was seen" reads wrong at ss, near the best code
       and with no carrier.
     - serious
     - tuned compares the best held value with the detector's reset level and requires
       a bracketed code or a bank end. The reset level sits 0.22 V under the no-carrier
       level, so with no carrier tuned still reads high.
     - FSM bench cases with no carrier and near the best code; budget:status_no_carrier.
   * - 31
     - The high-linearity mode with the board's Lg and the kept tap.
     - fatal for two circuits
     - Not built; the mode is the next piece of work.
     - None yet.
