Real-number model of the calibration
====================================

The model runs the calibration of the bank code with tune_fsm exactly as it stands
in rtl/tune_fsm.sv, in Icarus (``-g2012``), against three real-valued blocks under
model/, one module a block. The harness calibration_model supplies the 20 MHz clock
(rising edges at 25 ns, 75 ns and so on), releases rst_n at 2 us like the transistor
bench, and then runs each start code in turn. A run over all 16 start codes takes
about 0.15 s of CPU.

Every parameter comes from one text file, given as ``+params=PATH``. It holds one
``name value`` pair a line in SI units, and lines that start with ``#`` are comments.
A missing file, a missing name or a line that does not parse ends the simulation with
``$fatal(1)``, so vvp exits with 1.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Module
     - Inputs
     - Outputs
   * - lna_gain
     - code[3:0], frequency (Hz)
     - s21_db, tank_db
   * - detector_hold
     - amplitude (tank peak, V), det_reset, sample_a, sample_b, kick_a, kick_b
     - hold_a, hold_b (V)
   * - comparator
     - hold_a, hold_b, compare
     - a_above_b, kick_a, kick_b (V)
   * - calibration_model
     - plusargs ``+params``, ``+starts`` (default 0 to 15), ``+seed`` (default 1)
     - the figures below

kick_a and kick_b are the comparator's kickback summed over its decisions. The
detector adds to each held value what was added since that cap's hold, which
is how a step stays on a cap until the cap tracks again.

Equations
---------

The tank capacitance, resonance, loaded Q and peak gain at code :math:`k`
(bits :math:`b_i`) are

.. math::

   C(k) = C_\mathrm{fixed} + \sum_{i=0}^{3} b_i C_{\mathrm{bit}\,i}, \qquad
   f_0(k) = \frac{1}{2\pi\sqrt{L C(k)}}, \qquad
   Q(k) = Q_0 + q_\mathrm{code} k, \qquad
   G(k) = G_0 + g_\mathrm{code} k

and S21 in dB at frequency :math:`f` is

.. math::

   S_{21}(k, f) = G(k) - 10 \log_{10}\left(1 + Q(k)^2 \left(\frac{f}{f_0} - \frac{f_0}{f}\right)^2\right)
   - 10 \log_{10}\left(1 + Q_\mathrm{in}^2 \left(\frac{f}{f_\mathrm{in}} - \frac{f_\mathrm{in}}{f}\right)^2\right).

The second term is the input match (Lg, Ct and Ls in series), a resonance that does
not move with the code. A single tank resonance a code cannot follow S21 over the
band, because the match and the tank multiply: at tt it left up to 0.8 dB of error
at 866 MHz at the ends of the bank, where the two-resonance form leaves 0.08 dB.

The tank's peak over the source's peak EMF is S21 plus ``tank_over_s21_db``, so the
tank amplitude at the carrier is
:math:`A = E \cdot 10^{(S_{21}(k, f_c) + T)/20}`. In the AC sweep this ratio is the
same at every code to within 1e-9 dB, because the C1/C2 tap is fixed.

A cap that tracked since det_reset fell holds, when its sample line falls,

.. math::

   v = c_0 + g_\mathrm{det} \sqrt{A^2 + A_\mathrm{knee}^2} + [\mathrm{B}]\, v_{A\to B} + e

which is linear peak detection above the knee and square law below it. The curve is
fitted to the values held on A, so the hold switch's settling and injection are part
of it. :math:`e` is drawn uniformly from :math:`\pm v_\mathrm{repeat}/2` at every
hold. After its hold the value falls at ``det_droop_v_per_s`` and carries the
kickback of every later decision. While det_reset is asserted a tracking cap sits at
``det_reset_v``. A hold less than ``det_acquire_min_s`` after det_reset fell (or with
det_reset still asserted) is counted and printed as an error, and the run then ends
with a non-zero exit. The FSM gives 75 ns, the detector deck too.

At each rising edge of compare the comparator decides

.. math::

   a\_above\_b = \left(h_A - h_B + v_\mathrm{os}\left(\tfrac{h_A + h_B}{2}\right) + n\right) > 0

with :math:`v_\mathrm{os}` interpolated linearly between its values at the lowest and
highest held levels of the search (and held constant outside them), and :math:`n`
Gaussian of rms ``cmp_noise_v``. The output changes 2 ns after the edge. The
comparator then moves both holds by ``cmp_kick_common_v`` and their difference by
``cmp_kick_diff_a_v`` or ``cmp_kick_diff_b_v``, after the decision that it made.
Both random draws use fixed seeds derived from ``+seed``, so a run repeats exactly.

Parameters
----------

rapidtune/model.py writes the parameter file from three block simulations at the
point itself, through the point's own model header and cells netlist (extracted
lna_core). Nothing is cached between points.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - From
   * - tank_l_h
     - Ld, fixed at the top level's 11.7 nH
     - circuits/rapidtune_lna.spice
   * - tank_c_fixed_f, tank_c_bit0_f to tank_c_bit3_f, tank_q0, tank_q_per_code,
       s21_peak_db0, s21_peak_db_per_code, input_f_hz, input_q
     - tank, bank, loaded Q, peak gain and input match
     - benches/model_gain.sp: S21 of the whole LNA at every code, 696 to 1036 MHz
       in 5 MHz steps, detector in reset; one least-squares fit of the equation
       above to all 16 codes, with the 866 MHz point weighted three times
   * - tank_over_s21_db
     - tank peak over source peak EMF, in dB above S21
     - same sweep, mean over the codes at 866 MHz
   * - carrier_hz, carrier_emf_v
     - carrier frequency and the source's peak EMF (0.03557 V at -25 dBm)
     - the bench's carrier
   * - det_c0_v, det_gain, det_knee_v, det_a_to_b_v
     - held level against tank amplitude, and hold B above hold A
     - benches/model_detector.sp: the detector with the comparator as its load,
       a stand-in tank from 200 ohm at 0.05, 0.093, 0.173, 0.322 and 0.6 V, each
       held on A and then on B in the FSM's step (reset 50 ns, hold at 125 ns,
       read 24 ns later); one fit of all ten holds
   * - det_repeat_v
     - repeatability
     - same run, spread of what the fit leaves (the steps differ in carrier phase
       by 72 degrees)
   * - det_droop_v_per_s
     - droop of a held value
     - same run, A from its hold to the next step's end (250 ns), mean of five
   * - det_reset_v
     - reset level
     - same run, A at the end of the first reset
   * - det_acquire_min_s
     - least acquisition for a valid hold
     - 70 ns, under the 75 ns the deck characterises
   * - cmp_cm_low_v, cmp_cm_high_v, cmp_offset_low_v, cmp_offset_high_v
     - offset at the lowest and highest held levels of the search
     - benches/model_comparator.sp, run at each of the two levels (two ngspice runs at
       once): bisection over +-30 mV in nine steps (0.12 mV), decision read after
       compare has fallen; the levels are those that the fitted gain and detector give
       for the weakest and strongest codes
   * - cmp_noise_v
     - input noise, rms
     - same deck, .noise of the followers and preamplifier over 1 kHz to 10 GHz
       divided by the gain at 1 kHz, the larger of the two levels: an estimate, as
       ngspice has no periodic noise analysis and the latch is left out
   * - cmp_kick_common_v, cmp_kick_diff_a_v, cmp_kick_diff_b_v
     - kickback that stays on the holds after a decision, for each decision
     - same deck, isolated hold caps 2 mV apart, read after compare has fallen, mean
       of the two levels

The model bench fails when a block simulation fails, when the gain fit is more than
0.5 dB rms off the sweep or 0.25 dB off at 866 MHz at any code, when the detector
curve misses a hold by more than 2 mV or does not rise, or when an offset lies at the
bisection's bound.

tests/cases/model_params_tt.txt is a hand-written typical case, not the output of
a simulation. It puts the best code at 7 (:math:`f_0(7) \approx 866` MHz).

What the model leaves out
-------------------------

- The tank's settling after a code change. The held level depends on the code's
  steady amplitude only.
- The carrier's phase at the hold and at det_reset release.
- The latch's own noise and metastability. Only the input-referred noise from
  .noise is applied.

Running it
----------

``make model CORNER=ss TEMP=-40 VDD=1.7`` runs the block simulations and the model at
one point into build/model, as the signoff bench model does at each of its points.
``make model-run`` runs the hand-written case, and ``make model-run PARAMS=FILE
STARTS=0,15`` any other parameter file. ``make check-model`` runs the whole circuit
from starts 0 and 15 and the model from the same point's block simulations, and
prints both side by side, start by start and code by code. From Python,
``rapidtune.model_run.write_params(path, mapping)`` writes a parameter file and
``run_model(params_path, folder, starts=None, seed=1)`` compiles
and runs the model in folder, returning one dict a start (start, code, best, s21_db,
loss_db, search_us, tuned). Any failure of the tools, a fatal, or a missing or garbled line
raises SimulationError. For each start the model prints

.. list-table::
   :header-rows: 1

   * - Line
     - Value
   * - ``# start S: final code C, best code B, search T us, tuned U``
     - comment, with the FSM's status output at done (1 or 0)
   * - ``s21_db``
     - model S21 at 866 MHz at the final code (dB)
   * - ``loss_db``
     - best S21 over codes 0 to 15 at 866 MHz, less the above (dB)
   * - ``search_us``
     - reset release to the rising edge of done (us)

and at the end ``model_cases``. A start without done in 200 cycles is an error.

FSM bench
---------

The signoff bench fsm (``python3 -m rapidtune.fsm_bench``, or ``make fsm`` into
build/fsm) runs two Icarus testbenches and prints ``failures`` and
``unknown_outputs``, with a comment line for each failing case.

model/fsm_tb.sv wraps tune_fsm in the same three blocks and sets their parameters
for each case. The plant has Ld of 11.7 nH, a binary bank with an 80 fF LSB, and a
fixed capacitance that puts the resonance at 866 MHz on the chosen best code. Peak
S21 is 11.2 dB at every code with no input-match term. The detector is linear (no
knee) with its slope at the best code's amplitude set to 8 mV/dB, the least slope of
the budget at the worst corner at -25 dBm, so the slope in mV/dB falls in proportion
to the amplitude away from the best code. A to B, droop, repeatability, noise and
kickback are zero, and the offset stands for the whole decision error. The
detector's level with no carrier is 0.6 V and its reset level 4 mV above that, a
threshold over the 2 mV offsets, so the status step decides whether the best value
rose above the no-carrier level by more than the threshold. The other half of tuned,
a final code with a lower neighbour on each side or at a bank end, follows from the
climb itself (a direction ends only on two codes below the best or at a bank end),
so no case drives it low. Note that the circuit's reset level does not yet sit above
its no-carrier level (doc/failures_calibration.rst, Status with no carrier), so this
half of the status holds in the model alone.

The bench also sets det_first_v, a level added to every hold in the acquisition that
follows a reset of more than two cycles. It stands for the first hold after the long
reset, which read up to 1.4 mV high in the detector bench. The block fit does not
measure it and leaves it at zero.

.. list-table::
   :header-rows: 1

   * - Group
     - Settings
     - Cases
   * - Climb
     - Q 3 and 3.5, best codes 2 to 13, offsets 0, +2 and -2 mV, every start
     - 1152
   * - Flat top
     - Q 3, 866 MHz midway between codes b and b+1 (b from 2 to 12), so four codes
       lie within 0.1 dB of the best, same offsets, every start
     - 528
   * - Non-monotonic bank
     - bit 3 at 85% of its weight, so the step from code 7 to 8 lowers the
       capacitance, Q 3 and 3.5, best codes 6 to 9, same offsets, every start
     - 384
   * - First hold high
     - det_first_v of 1.5 mV, Q 3 and 3.5, best codes 2 to 13, same offsets, starts 0
       and 15
     - 144
   * - No carrier
     - every code holds the no-carrier level, offsets 0, +2 and -2 mV, every start;
       tuned must read low and the loss is not judged
     - 48
   * - Weak carrier
     - -35 dBm (the best code's level 22 mV over the no-carrier level), Q 3 and 3.5,
       best codes 2 to 13, same offsets, starts at the best code and at each
       neighbour; tuned must read high and the loss is not judged
     - 216
   * - Reset in a search
     - rst_n pulled low 310 to 1115 ns after release (24 times, 35 ns apart) in a
       search from 0 (best 10) and from 15 (best 4), then a search from 15 and
       from 0
     - 48

A case fails if done does not rise within 75 cycles (3.75 us) of reset release, if
the loss is 0.5 dB or more, if tuned is not as expected (high in every case with a
carrier), if a hold comes less than 50 ns after det_reset fell while the detector is
out of reset, or if a cap is tracking or held less than 20 ns when compare rises. In
the reset cases the outputs must also show the reset state 1 ns after rst_n falls
(code equal to start_code, det_reset and both sample lines high, compare, done and
tuned low).

model/fsm_reset_tb.sv runs the clock with rst_n, start_code and a_above_b at X for
five cycles, asserts reset, holds it four cycles with known inputs, releases it and
runs 100 cycles. Every output is sampled at each clock edge from the assertion on,
and each X or Z sample counts. start_code is made known 5 ns after reset is asserted,
before the first sample, because code follows start_code while rst_n is low.

The planted fault one_failure_stop (tests/faults/one_failure_stop.patch) ends a
direction on its first failure instead of the second.

Results
-------

The fsm rows come from the model with the bench's own parameters, on commit 3ebb965
with the plant above. The model rows come from the sign-off run of .ci/run on commit
d15ec99 (clean clone, 23 December 2026) at tt, ss and ff, each at -40 and 85 C and 1.7 and
1.9 V (12 points, parameters from block simulations on the extracted core, with the
comparator after its common-mode mend).

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``python -m rapidtune.fsm_bench``
     - failures 0 of 2520 cases, worst loss 0.285 dB, longest search 74 cycles;
       unknown_outputs 0 of 1456 samples
   * - one_failure_stop applied to a copy
     - failures 446; unknown_outputs 0
   * - the FSM of commit 45a87a3, without the prime step
     - failures 8, every one a first-hold case (start 15 kept at Q 3 with best codes 2
       and 3, loss up to 2.69 dB)
   * - a copy whose tuned ignores the comparison with the reset level
     - failures 48, every one a no-carrier case
   * - fsm_tb with ``+low_q`` (the listed miss below)
     - 17 of 576 cases fail, worst loss 0.845 dB
   * - model bench, 12 points
     - s21_db 10.41 to 11.11 dB, loss_db at most 0.072 dB, search_us 1.13 to 3.33;
       gain fit at most 0.14 dB rms and 0.145 dB off at 866 MHz
   * - calibration bench, model against transistors
     - model_error_db 0.021 to 0.065 dB at tt, ss and ff; at tt the model ends at code 5
       from both starts and the transistors at codes 3 and 6 (best code 5)
   * - ``make check-model CORNER=ss TEMP=-40 VDD=1.7`` on commit 29bf981
     - transistors end at codes 1 and 2, the model at code 2 from both starts (best code
       2 in both); model_error_db 0.031 and 0.021 dB; the model's S21 at 866 MHz lies
       0 to 0.14 dB under the sparam sweep at every code

On commit ffdc3fd a model point cost about 60 CPU s: 2 s for the AC sweep, 17 s
for the detector transient, 40 s for the comparator deck and 0.2 s for the model over
16 starts. The comparator deck now runs once for each end of the held range, both at
once, with compare 2 ns into each run, and ``python -m rapidtune.model --corner ss
--temp -40 --vdd 1.7`` took 55 CPU s and 38 s of wall time. The fsm bench takes about
2.4 s.

Versions that did not work
--------------------------

One tank resonance a code
~~~~~~~~~~~~~~~~~~~~~~~~~

The first gain model fitted one resonance to each code and made its peak and Q linear
in the code. Refitted to the AC sweep at tt, 27 C, 1.8 V, it read 10.75 dB at code 0
where the sweep gives 9.99 dB, and 7.18 dB at code 15 where it gives 7.95 dB, and it
put the best code at 3 where the sweep puts it at 5. The input match and the tank
multiply, so one resonance cannot follow both. The model now carries the input
match as its own fixed resonance and fits all 16 codes at once.

Held level as a quadratic in dB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A held level of :math:`c_0 + c_1 L + c_2 L^2` in the tank amplitude's dB left up to
17 mV of error over 0.05 to 0.6 V of tank swing in the detector deck at tt, and its
slope turned negative below about 0.09 V, where the simulation rises by 2.8 mV/dB.
The follower peak detector is linear in amplitude above its knee and square law
below, and :math:`c_0 + g\sqrt{A^2 + A_\mathrm{knee}^2}` follows its output to within 0.1 mV
over the same run.

Flat top made with a low Q
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first flat-top group set the loaded Q to 1.5, which puts seven codes within
0.1 dB of the best. Its run of fsm_tb (the same cases now run with ``+low_q``) gave 13
failures with the 2 mV offsets, from starts 10 or more codes from a best code of 2
to 5, with losses up to 0.845 dB. At Q 1.5 the whole curve is shallow, so two steps
of the far flank gain about 0.2 dB (1.6 mV), less than the error, and the climb
stops at the start. The top itself was never the cause. The flat-top group now keeps
Q 3 and puts 866 MHz midway between two codes. The Q 1.5 group stays in fsm_tb behind
``+low_q`` and runs as a strict xfail in tests/test_fsm_bench.py, as a listed miss.

Common kickback acts on the held best
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the hand-written case (cmp_kick_common_v 5 mV) ``make model`` stopped one code
after the start from most starts, losing up to 1.24 dB. The best cap keeps the kick
of every decision since its hold, while the new cap has just tracked and carries
none, so a common kick becomes an error toward the best of one kick after a win and
two after a failure. The model keeps the step until the cap tracks again because
the held cap is floating. The kickback parameters must therefore be the residual
that stays on a hold after the decision (about 0.1 mV in strongarm_tb, see
doc/failures_detector.rst), not the transient step, and a common residual counts in
the 2 mV decision error like an offset toward the best.

make's TEMP reached iverilog
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make check-model CORNER=ss TEMP=-40 VDD=1.7`` ran both transients and the model's block
simulations, and then stopped with "Error opening temporary file -40/...": make exports
its command-line variables, and iverilog keeps its temporary files under TEMP. The
sign-off run never sets TEMP, so it did not show this. rapidtune.model_run now points TMP,
TMPDIR and TEMP at the run folder for iverilog, and a test compiles the model with all
three set to -40.

Icarus limits met while writing the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- A call with the package scope (``model_params::lookup(...)``) as a statement was a
  syntax error in Icarus 13. The blocks import the package instead.
- The string methods ``getc`` and a chained ``substr(...).atoi()`` are not supported.
  The parser uses ``substr`` and indexing, with ``atoi`` on a separate variable.
