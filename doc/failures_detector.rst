Detector and comparator design failures
=======================================

These are the versions of the peak detector and the comparator that did not
work, in the order we met them. Every run was made on the schematic with the
development header at the corner named. Runs named "waveform" are the
peak_detector_tb stimulus with the hold, track and detector nodes written out
instead of the bench's measures.

Comparator kickback left charge on the hold caps
------------------------------------------------

The first StrongARM precharged only its outputs and the drains of the input pair.
After one decision at 0.9 V common mode, 6.8 mV stayed on an isolated hold cap,
because the tail node was left near ground and recharged only through the input
pair in subthreshold. The gate charge taken during evaluation therefore did not
come back before the next decision. A PMOS then precharged the tail to vdd as
well, and the residual fell to about 0.1 mV (strongarm, strongarm_tb, tt).

Part of the residual seen first came from the bench. With 10 Mohm source resistors
the kick of about 60 mV drove enough current into the cap during evaluation to
leave 0.16 mV. The bench now feeds the caps through 1 Gohm.

SR latch state gave a systematic offset
---------------------------------------

The first latch was a NAND pair driven straight from the StrongARM outputs. The
load on each output then depended on the state of the latch, and the comparator
showed a systematic offset of -5.8 mV with no mismatch, so that +-1 mV was decided
wrongly in two of four cases (strongarm, strongarm_tb, tt). Two equal inverters now
buffer the outputs into the SR latch.

Latch mismatch dominated the offset
-----------------------------------

With a short, wide tail (w=8, l=0.15) the input pair ran in strong inversion, and
its gain during integration was only about 3. Mismatch of the small latch devices
(w=2, l=0.15) then gave offsets of -1.1 to -1.7 mV in four of five seeds, although
the input pair alone (w=100, l=1) accounts for about 0.5 mV at one sigma
(strongarm, strongarm_tb, tt, seeds 1 to 5). The tail was narrowed to w=2, l=0.5
and the latch NMOS were made w=4, l=1, which gave -0.5 to +1.0 mV.

Detector too slow to reach its peak-detecting regime
----------------------------------------------------

The first detector used a follower of w=3, transmission gates of w=1, l=0.3 and a
10 kohm filter into the hold cap. The held value at 120 mV of carrier was
0.94 V and gave only 2.7 mV/dB (peak_detector, peak_detector_tb, tt). The follower
and its drain switch were made w=8, the gates w=4 (NMOS) and w=8 (PMOS), and the
filter 5 kohm. The slope rose to 8.6 mV/dB at tt.

Follower on the tank, transmission gate at mid rail
---------------------------------------------------

That detector reset its node to ground and its follower's gate sat on the tank.
At ss, 1.7 V, -40 C the held value at 120 mV of carrier was 0.88 V and the slope
2.5 mV/dB, because the follower was still slewing at the hold. The calibration
review then showed the transmission gate cutting off near 0.89 V at ss, the
StrongARM's 100/1 pair pulling both caps down by 170 to 480 mV at each decision,
and 2.36 to 2.51 V gate to source on the follower after done. The detector and
comparator were redesigned, and the versions below are the steps of that work.

AC-coupled follower with its output near 1 V
--------------------------------------------

The first redesign coupled the tank into the follower through a MIM cap and
biased its gate from two stacked diodes. The detector's output then sat at 0.76
to 1.0 V, where an NMOS hold switch alone cut off at ss: with 0.6 V of tank swing
the hold stopped 25 mV below the filter output (waveform, ss, 1.7 V, -40 C). The
follower's gate-source voltage reached 2.2 to 2.4 V while the bench's bank edge
was applied. The bias was changed to a replica of the follower over a resistor
(xshift), which sets the output level directly.

Acquisition too slow for 75 ns
------------------------------

With 1 pF on the detector node, a 10 uA sink and a 5 kohm filter into the hold
cap and the comparator's gate, the hold ended 52 mV below the detector node at the
hold instant and the slope was 9.3 mV/dB at 0.3 V of swing (peak_detector_tb,
tt). A peak detector settles to its equilibrium with a time constant of about
C nVt / I, so the sink was raised to 40 uA, the detector cap cut to 0.5 pF and the
filter split into two poles of about 3 ns each. The hold then settled within
0.2 mV at tt.

Bank edge modelled as a DC pulse
--------------------------------

The bench applied a bank edge as a 0.5 V, 10 ns DC pulse on the stand-in tank.
Through the coupling cap it moved the follower's gate by about 50 mV, and the
value held after the edge was 16 mV off (peak_detector_tb, tt). Ld ties the
tank's DC to vdd, so the tank cannot carry such a pulse, and the bench now models
the edge as a 0.5 V burst of ringing that decays in 5 ns.

Shared-tail preamplifier on the hold caps
-----------------------------------------

The first comparator put a PMOS pair with a shared tail straight on the hold
caps. When the free cap was reset to ground the tail followed it down, the kept
cap's device turned off, and the kept cap moved by 36 mV (waveform, tt, 0.6 V of
swing). Such a shift is harmless only if the other cap is at the same level
when a cap is sampled and when it is compared. In the FSM's measure step B
holds the reset level while A samples the start code, so A read tens of mV high
at every later compare. An NMOS pair, whose tail follows the higher input, cut
the shift to 5 to 10 mV, which was still more than the 2 to 4 mV between
neighbouring codes far from resonance. The calibration at tt stopped at its start
code from both ends, with losses of 1.6 and 2.5 dB (calibration, tt, starts 0
and 15).

Switching the pair off while a cap is sampled removes the dependence, but parking
the tail at vdd and releasing it before compare pulled both 2 pF caps down by 44
to 58 mV (waveform, tt and ss). Each cap now drives its own NMOS follower with a
fixed current, and the preamplifier works on the followers' outputs, so the level
held on one cap no longer moves the other (0.02 mV between compares, waveform,
ss).

PMOS followers
--------------

PMOS followers with their wells on their sources were tried first, to keep the
detector's low output range. A 50/4 pfet_01v8_lvt pair showed about 1.1 mV of
offset at one sigma against about 0.35 mV for an 80/2 nfet_01v8 pair (DC probe of
the bare pairs, tt, seeds 1 to 10), and pfet_01v8 followers ran out of headroom
with their sources at 1.75 V. The detector's output was raised to about 0.8 to
1.3 V, which NMOS followers and lvt transmission gates cover at every corner.

Memory in the coupling network
------------------------------

With 1 pF of coupling cap and 56 kohm of bias resistor (56 ns), the first step
after a long reset held 1.4 to 2.1 mV more than the steps after it (peak_detector_tb,
tt and ss), because the shift that each acquisition leaves on the follower's gate
had not died away after one step. In the measure step that offset lands on the
start code's value. The network is now 0.5 pF and 30 kohm.

Reset level left to the sink
----------------------------

The first reset floor was a small diode fed with 5 uA, and the detector's 40 uA
sink stayed on during reset. The sink then pulled det, the filter and the free
cap through the reset devices well below the floor, to about 0.4 V after the
50 ns of a step's reset but to ground after the long reset ahead of the measure
step (waveform, ss, 1.7 V, -40 C). The detector is not fully settled at the hold
at ss, so the start code was read 4 to 6 mV above its neighbours, and the search
stopped at its start code at ss in nine of ten runs (calibration, ss, five
samples, starts 0 and 15, losses 0.68 and 4.7 dB). The sink is now cut during
reset and the floor diode is a 20/0.5 device, so every reset ends at the same
level (within 3 mV of the floor after 50 ns, waveform, ss).

Comparator starved at ss with 0.8 V held
----------------------------------------

The first comparator on the followers (80/1 nfet_01v8 followers, a 100/4
pfet_01v8 pair, pfet_01v8 latch inputs of 4/1) resolved within 11 ns at tt and
ff but not at ss, -40 C, 1.7 V. With 0.8 V held its latch had not parted 60 ns
after compare and the bisection ran into its 10 mV bound. With 1.05 V held it
took 22 to 30 ns, and with 1.3 V held the offset was -3.7 and +6.7 mV
(strongarm_tb, ss, -40 C, 1.7 V, seeds 1 and 3). An operating point of the same
comparator showed two causes:

- The preamplifier's outputs sit at 0.68 to 0.70 V at ss, so the latch inputs
  had about 1.0 V from gate to source, under their threshold at -40 C. The
  latch then resolved only from subthreshold current.
- The 100/4 pfet_01v8 pair needs 1.12 to 1.26 V from gate to source at ss. With
  1.3 V held the followers' sources sit at 0.56 V, the tail was left 19 mV, and
  the preamplifier's gain fell from 10 to 2.1, which let the latch's mismatch
  through.

The followers' sinks were out of saturation too (0.155 V against a vdsat of
0.21 V with 0.8 V held), but that cost only 15% of the follower current.

Large lvt latch inputs kicked the preamplifier
----------------------------------------------

An lvt pair (100/4) ahead of lvt latch inputs of 8/1, with the nfet_01v8
followers, decided every case at ss (strongarm_tb, ss, -40 C, 1.7 V, seed 5).
At ff, 85 C, 1.9 V with 0.8 V held the
kick on the hold caps was 2.4 mV common and 0.51 mV differential, and the noise
was 216 uV (the kickback and noise sections of strongarm_tb, ff, seed 1). The
lvt inputs turn on early while the latch tail rises from ground and put their
channel charge on pre_a and pre_b. At ff with 0.8 V held the lvt pair's sources
are only 0.02 to 0.13 V above its drains, so the pair went into triode under
that kick and passed it to the followers. Latch inputs of 4/1 cut the
differential kick to 0.20 mV but left 227 uV of noise.

A wide preamplifier pair coupled the latch into the followers
-------------------------------------------------------------

A 200/2 lvt pair behind lvt followers cut the noise at ff to 150 uV, because of
its higher gm/ID and the larger capacitance on its outputs, and at ss it decided
in 3.0 to 5.5 ns (strongarm_tb, ss, -40 C, 1.7 V, seeds 1, 3 and 5). In
peak_detector_tb at ff, 85 C, 1.9 V, seed 1 the differential kick then rose to 0.17, 0.43 and
0.55 mV at the small, nominal and large carrier, against 0.11, 0.23 and 0.41 mV
before. The 200/2 pair has twice the gate-drain overlap of a 100/4 pair, and the
kick that the latch puts on pre_a and pre_b reaches the followers' sources
through it. Followers of 80/2 reduced the spread of the preamplifier's offset
over seeds 1 to 5 by about a quarter (operating point at ss), but raised the
same kick to 0.25, 0.64 and 0.86 mV, so the followers stayed at 80/1.

Final design
------------

The tank drives the follower's gate through a 0.26 pF MIM, and the gate is
biased through 30 kohm from a replica of the follower that sits on xshift over an
lvt diode. The detector's output therefore starts near 0.75 V at ss and 0.9 V at ff
with no carrier and rises with the
carrier's peak, and no device has its gate on the tank. The follower (lvt,
8/0.15) charges 0.5 pF against a 40 uA sink, a two-pole filter (3 kohm into
1 pF, then 1.5 kohm) removes the ripple, and lvt transmission gates sample onto
1 pF hold caps. During reset the follower's drain and the sink are cut and det,
the filter and the track node are pulled to a diode floor. The detector also
sinks the comparator's 5 uA bias.

Each hold cap drives its own 80/1 lvt NMOS follower into a 256/4 sink that runs
16 times ibias_cmp (about 5 uA at tt, 3 uA at ss and 8 uA at ff from bias_gen). A
200/4 lvt PMOS pair on a tail of 12 times ibias_cmp, with 16 kohm loads and a 67 fF
MIM cap on each output, amplifies the difference of the followers' outputs by 4.1 to
5.0 and feeds a PMOS StrongARM latch with 4/1 lvt inputs and the SR latch of before.
The MIM caps set the noise bandwidth and take up the latch's kick on the
preamplifier's outputs.

The figures below are from ``make blocks JOBS=3`` on commit cbf5919 (schematic,
seeds 1 to 5 at each corner, bias from bias_gen), whose tables are doc/blocks.rst.
The residual is the preamplifier's output difference at the FSM's compare edge less
its settled value, and the error is that residual referred to the holds.

.. list-table:: Comparator (strongarm_tb)
   :header-rows: 1

   * - Corner
     - Decision (ns)
     - Offset (mV)
     - Noise (uV rms)
     - Gain
     - Residual at compare (mV)
     - Error at the holds (mV)
   * - tt, 27 C, 1.8 V
     - 2.18 to 3.17
     - -4.77 to 1.19
     - 155 to 159
     - 4.6 to 4.8
     - -0.070 to 0.020
     - -0.004 to 0.016
   * - ss, -40 C, 1.7 V
     - 3.51 to 8.42
     - -8.95 to 2.85
     - 126 to 131
     - 4.1 to 4.4
     - -0.116 to 0.086
     - -0.020 to 0.031
   * - ff, 85 C, 1.9 V
     - 1.72 to 2.19
     - -3.07 to 1.95
     - 182 to 185
     - 4.9 to 5.0
     - -0.546 to 0.527
     - -0.287 to 0.220

The preamplifier settles within 0.03 mV at the holds at tt and ss. At ff the two
cases with 0.8 V held leave up to 0.29 mV, because the pair's gain there falls to
about 1.8 as it nears triode with its outputs near 0.69 V. The detector never holds
under 0.90 V at ff (its no-carrier level), and with 1.3 V held the error at ff is
under 0.02 mV. Every decision on the sequence matches the settled one. The seeds
with more than 1 mV of offset (three at tt and ff, four at ss) decide 3 of the 6
cases on +-1 mV wrongly, and seeds 4 and 5 at ff one case with 0.8 V held. That miss
stands in signoff/pending under budget:comparator_ss.

.. list-table:: Ports
   :header-rows: 1

   * - Cell
     - Port
     - Use
   * - peak_detector
     - tank, det_reset, sample_a, sample_b
     - tank node and the FSM's controls
   * - peak_detector
     - hold_a, hold_b
     - hold caps, to the comparator
   * - peak_detector
     - ibias_det
     - 20 uA from bias_gen
   * - peak_detector
     - ibias_cmp
     - 5 uA sunk for the comparator's bias
   * - strongarm
     - hold_a, hold_b, compare, a_above_b
     - inputs, clock and decision
   * - strongarm
     - ibias_cmp
     - bias, from the detector

Repeatability read across both caps
-----------------------------------

peak_detector_tb took its repeatability as the spread of five holds at one amplitude
that alternate between A and B, and its A-to-B figure as the widest difference between
any A and any B hold. Both therefore carried the other's error, and in doc/blocks.rst
of commit 0d9603e they came out nearly equal (1.45 and 1.43 mV at ff, seed 1, 0.3 V).
The bench now takes repeatability as one cap's spread over the carrier phases (A at
three phases, B at five) together with the bank edge's shift on B, and A against B as
the difference of the two caps' means. On the same circuit, ``make blocks`` on commit
efdebe9 gives A against B of 0.02 to 0.57 mV, inside its 1 mV, and repeatability of
0.09 to 1.52 mV, still over 0.2 mV. A copy of the bench that printed every hold, run
at ff, seed 1, 0.3 V on the comparator before its common-mode mend, showed where the
spread comes from: the first hold after the bench's opening reset read 1.43 mV above
the later holds on A, which spread by 0.38 mV among themselves, and B's five holds
spread by 0.17 mV.

Preamplifier still settling at compare
--------------------------------------

The comparator of the first landing ran its pair at 5 uA a side into 145 kohm with
50 fF on each output, a step response of about 21 ns. The FSM fires compare 25 ns
after the free cap opens, and that cap has just stepped up from the reset level, so
the preamplifier was still recovering when the latch fired. At tt, -25 dBm and start
0 its difference was -5.2 mV at compare against about +10 mV settled, an error of
about 2 mV at the holds toward the old sample (calibration, tt, waveform). The block
bench held DC inputs and could not see it.

strongarm_tb now replays the calibration's sequence. A samples its level and opens,
B's track node falls to the reset level with det_reset, rises again with the
detector's time constant, and B opens 25 ns before compare, as in the FSM. Every case
(0.8 and 1.3 V held, +-1 and +-2 mV) runs once with compare at that edge and once
200 ns later, and rapidtune.blocks reads the preamplifier's difference at both edges.
The pair's current was raised six times and its loads cut by the same factor, which
settled it within 0.07 mV at its outputs on the bench's fixed 5 uA bias
(strongarm_tb, tt, ss and ff, no mismatch).

Preamplifier in triode at ff on bias_gen's current
--------------------------------------------------

strongarm_tb fed the comparator from an ideal 5 uA, but bias_gen gives about 3 uA at
ss and 8 uA at ff through the detector's mirror. With that current the fast pair of
the previous section ran 48 uA a side into 24 kohm at ff, its outputs sat at 1.03 V,
and with 0.8 V held its drain-source voltage was 0.10 V against a saturation voltage
of 0.40 V (operating point, ff, 85 C, 1.9 V). The gain fell to 1.1 and the noise
estimate rose to 392 uV. The bench now takes its current from bias_gen through a copy
of the detector's mirror. The pair was widened to 200/4, which lowers its saturation
voltage, and the loads were cut to 16 kohm, so the outputs stay near 0.69 V at ff.

Noise against settling
----------------------

At a fixed current, a preamplifier that settles faster integrates more noise: the
residual falls as exp(-t/RC), and the noise referred to the input goes as
kT/(gm RC). Only more gm, in the followers and in the pair, improves both. The
variants below were run on one case of the sequence (1.3 V held, +-2 mV), with the
residual taken at the preamplifier's outputs, the worst of the two signs.

.. list-table:: Preamplifier variants (trial copies of strongarm_tb)
   :header-rows: 1

   * - Variant
     - Bias
     - Residual at ss (mV)
     - Residual at ff (mV)
     - Noise at ff (uV rms)
   * - 100/4 pair, 24 kohm, 50 fF, 40/1 followers
     - fixed 5 uA
     - 0.07
     - 0.065
     - 247
   * - the same with 8 times the original pair current and 18 kohm
     - fixed 5 uA
     - not run
     - 0.062
     - 262
   * - 80/1 followers at twice the current
     - fixed 5 uA
     - not run
     - 0.013
     - 244
   * - 200/4 pair
     - fixed 5 uA
     - not run
     - 1.20
     - 183
   * - 200/4 pair and 80/1 followers
     - fixed 5 uA
     - 0.25
     - 0.15
     - 180
   * - 100/4 pair, 24 kohm, 50 fF, 40/1 followers
     - bias_gen
     - 0.11
     - 0.17 (triode)
     - 392
   * - 200/4 pair, 16 kohm, 50 fF, 80/1 followers
     - bias_gen
     - 0.075
     - 0.010
     - 196
   * - the same with 84 fF
     - bias_gen
     - 0.109
     - 0.022
     - 173
   * - the same with 67 fF (kept)
     - bias_gen
     - 0.088
     - 0.014
     - 183

The kept version costs current: the comparator draws about 0.23 mA at tt, against
0.04 mA before. The followers alone take 16 times ibias_cmp each.

Detector slope at 70 mV
-----------------------

At -35 dBm the tank swings about 70 mV. The detector bench's 70 mV case gives
1.82 to 2.02 mV/dB at ff, 2.77 to 2.88 mV/dB at tt and 3.60 to 3.68 mV/dB at ss
(``make blocks``, seeds 1 to 5). An ideal peak detector gives 8.08 mV/dB at that
swing, because 70 mV times (10^(1/20) - 10^(-1/20))/2 is 8.08 mV, so the 8 mV/dB
that a 2 mV decision error needs is out of reach of any unity-gain detector. The
follower's bulk is at vss, so its source moves by only about 1/n of its gate, and at
70 mV the carrier is only two to three times nVt, so the follower conducts over a
large part of each cycle rather than at the peak. The slope is lowest at ff, where
the follower runs at the highest current density.

A follower four times as wide (32/0.15, with its replica 4/0.15), which puts it near
weak inversion at ff, gave 1.92 against 1.94 mV/dB and doubled the repeatability at
ff from 0.32 to 0.63 mV (trial copy of peak_detector_tb, ff, 85 C, 1.9 V, 70 and
120 mV cases), so it was not kept. At these slopes a 0.25 dB resolution needs a
decision error of at most 0.46 mV at ff, 0.69 mV at tt and 0.90 mV at ss, while the
comparator's offset alone reaches about 2 mV in the worst seed. Either gain ahead of
the follower or a comparator with its offset cancelled is needed, and both change
the scheme.

Offset raised by the low output level
-------------------------------------

The kept comparator has a larger worst offset than the version before it. On the
same bench and sample (strongarm_tb, ss, -40 C, 1.7 V, seed 3, bias from bias_gen)
the first landing's comparator gives -4.4 to -4.6 mV, the six-times-faster version
with 24 kohm loads -3.1 to -3.3 mV, and the kept one -8.5 to -9.0 mV. The kept
loads put the preamplifier's outputs near 0.3 V at ss, so the latch's lvt inputs
run with about 1.4 V from gate to source and their mismatch is larger, and the
preamplifier's gain there is only 4.1 to 4.4. Loads of 20 kohm (l=40) gave -5.3 to
-5.6 mV at ss, but at ff with 0.8 V held they gave -5.8 mV and left 0.64 mV at the
holds at compare (same seed). The output level follows bias_gen's current, which
moves 2.7 times from ss to ff, so resistor loads cannot suit both ends. Loads or a
common-mode loop that hold the outputs at a fixed level would remove the trade, and
that changes the comparator's scheme.

Calibration at ff stops at its start code
-----------------------------------------

With the kept comparator the calibration bench holds at tt (loss at most 0.018 dB,
4.03 mW) and ss (loss 0 dB, 2.61 mW), but at ff, 85 C, 1.9 V the search from start 15
stops at code 15 against a best code of 8 (loss 1.10 dB, S21 10.06 dB), and the
power is 6.39 mW against 6 mW (``signoff sim signoff/rapidtune.toml calibration
--corner ff --samples 0`` on commit 086abc8). The comparator draws about 0.37 mA at
ff, where bias_gen's current is highest. Far from resonance the held level at ff is
near the 0.90 V no-carrier level, where the preamplifier's gain and settling are at
their worst (Offset raised by the low output level), so the first decisions from
start 15 are the likely cause. This comparator therefore fails two locked rows at ff
and must not replace the landed one until its output level no longer follows
bias_gen's current.
