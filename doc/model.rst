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

   S_{21}(k, f) = G(k) - 10 \log_{10}\left(1 + Q(k)^2 \left(\frac{f}{f_0} - \frac{f_0}{f}\right)^2\right).

The tank's peak over the source's peak EMF is S21 plus ``tank_over_s21_db``, so the
tank amplitude at the carrier is
:math:`A = E \cdot 10^{(S_{21}(k, f_c) + T)/20}`.

A cap that tracked since det_reset fell holds, when its sample line falls,

.. math::

   v = c_0 + c_1 L_A + c_2 L_A^2 + v_\mathrm{settle} + [\mathrm{B}]\, v_{A\to B} + e,
   \qquad L_A = 20 \log_{10}(A / 1\,\mathrm{V})

where :math:`e` is drawn uniformly from :math:`\pm v_\mathrm{repeat}/2` at every hold.
After its hold the value falls at ``det_droop_v_per_s`` and carries the kickback of
every later decision. While det_reset is asserted a tracking cap sits at
``det_reset_v``. A hold less than ``det_acquire_min_s`` after det_reset fell (or with
det_reset still asserted) is counted and printed as an error, and the run then ends
with a non-zero exit. The FSM gives 75 ns.

At each rising edge of compare the comparator decides

.. math::

   a\_above\_b = (h_A - h_B + v_\mathrm{os} + n) > 0

with :math:`n` Gaussian of rms ``cmp_noise_v``, and the output changes 2 ns after the
edge. It then moves both holds by ``cmp_kick_common_v``, hold_a up by half of
``cmp_kick_diff_v`` and hold_b down by half. Both random draws use fixed seeds
derived from ``+seed``, so a run repeats exactly.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - From
   * - tank_l_h, tank_c_fixed_f, tank_c_bit0_f to tank_c_bit3_f
     - Ld and the tank capacitance of each bit
     - AC sweep of the whole LNA over codes and frequency
   * - tank_q0, tank_q_per_code
     - loaded Q against code
     - same sweep
   * - s21_peak_db0, s21_peak_db_per_code
     - S21 at resonance against code
     - same sweep
   * - tank_over_s21_db
     - tank peak over source peak EMF, in dB above S21
     - same sweep
   * - carrier_hz, carrier_emf_v
     - carrier frequency and the source's peak EMF (0.03557 V at -25 dBm)
     - the bench's carrier
   * - det_c0_v, det_c1_v_per_db, det_c2_v_per_db2
     - held level against tank amplitude
     - short detector transient
   * - det_settle_v, det_a_to_b_v, det_droop_v_per_s, det_repeat_v
     - tracking error at the hold, hold B above hold A, droop, repeatability
     - same transient
   * - det_reset_v, det_acquire_min_s
     - reset level, least acquisition time for a valid hold
     - same transient
   * - cmp_offset_v
     - comparator offset
     - comparator deck, by bisection
   * - cmp_noise_v
     - input noise, rms
     - comparator deck, from .noise (an estimate)
   * - cmp_kick_common_v, cmp_kick_diff_v
     - kickback that stays on the holds after a decision
     - comparator deck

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

``make model`` runs the hand-written case, and ``make model PARAMS=FILE STARTS=0,15``
any other. From Python, ``rapidtune.model_run.write_params(path, mapping)`` writes a
parameter file and ``run_model(params_path, folder, starts=None, seed=1)`` compiles
and runs the model in folder, returning one dict a start (start, code, best, s21_db,
loss_db, search_us). Any failure of the tools, a fatal, or a missing or garbled line
raises SimulationError. For each start the model prints

.. list-table::
   :header-rows: 1

   * - Line
     - Value
   * - ``# start S: final code C, best code B, search T us``
     - comment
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
S21 is 11.2 dB at every code, and the detector slope is 8 mV/dB with no curvature,
the least slope of the budget at the worst corner at -25 dBm. Settling, A to B,
droop, repeatability, noise and kickback are zero, and the offset stands for the
whole decision error.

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
   * - Reset in a search
     - rst_n pulled low 310 to 1115 ns after release (24 times, 35 ns apart) in a
       search from 0 (best 10) and from 15 (best 4), then a search from 15 and
       from 0
     - 48

A case fails if done does not rise within 67 cycles (3.35 us) of reset release, if
the loss is 0.5 dB or more, if a hold comes less than 50 ns after det_reset fell,
or if a cap is tracking or held less than 20 ns when compare rises. In the reset
cases the outputs must also show the reset state 1 ns after rst_n falls (code equal
to start_code, det_reset and both sample lines high, compare and done low).

model/fsm_reset_tb.sv runs the clock with rst_n, start_code and a_above_b at X for
five cycles, asserts reset, holds it four cycles with known inputs, releases it and
runs 100 cycles. Every output is sampled at each clock edge from the assertion on,
and each X or Z sample counts. start_code is made known 5 ns after reset is asserted,
before the first sample, because code follows start_code while rst_n is low.

The planted fault one_failure_stop (tests/faults/one_failure_stop.patch) ends a
direction on its first failure instead of the second.

Results
-------

All figures below come from the model, with the bench's own parameters in the fsm
rows and the hand-written tests/cases/model_params_tt.txt in the model rows. None
comes from a block simulation.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``signoff sim signoff/rapidtune.toml fsm --corner tt``
     - failures 0 of 2112 cases, worst loss 0.248 dB, longest search 67 cycles;
       unknown_outputs 0 of 1248 samples
   * - one_failure_stop applied to a copy, ``python -m rapidtune.fsm_bench``
     - failures 298 (129 climb at Q 3, 55 at Q 3.5, 74 flat top, 40 non-monotonic),
       worst loss 1.085 dB; unknown_outputs 0
   * - fsm_tb with ``+low_q`` (the listed miss below)
     - 13 of 576 cases fail, worst loss 0.845 dB
   * - ``make model`` (hand-written case)
     - final codes 1 to 14 from starts 0 to 15, loss up to 1.238 dB (starts 14 and
       15), search 0.925 to 1.325 us
   * - ``make model`` with cmp_kick_common_v set to 0 in a copy of the case
     - final code 6 or 7 from every start, loss at most 0.014 dB, search 1.325 to
       2.525 us

The fsm bench takes about 2.3 s of CPU.

Versions that did not work
--------------------------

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

Icarus limits met while writing the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- A call with the package scope (``model_params::lookup(...)``) as a statement was a
  syntax error in Icarus 13. The blocks import the package instead.
- The string methods ``getc`` and a chained ``substr(...).atoi()`` are not supported.
  The parser uses ``substr`` and indexing, with ``atoi`` on a separate variable.
