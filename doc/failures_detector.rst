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

Final design
------------

The tank drives the follower's gate through a 0.26 pF MIM, and the gate is
biased through 30 kohm from a replica of the follower that sits on xshift. The
detector's output therefore starts near 0.7 V with no carrier and rises with the
carrier's peak, and no device has its gate on the tank. The follower (lvt,
8/0.15) charges 0.5 pF against a 40 uA sink, a two-pole filter (3 kohm into
1 pF, then 1.5 kohm) removes the ripple, and lvt transmission gates sample onto
1 pF hold caps. During reset the follower's drain and the sink are cut and det,
the filter and the track node are pulled to a diode floor. The detector also
sinks the comparator's 5 uA bias.

Each hold cap drives its own 80/1 NMOS follower at 10 uA. A 100/4 PMOS pair with
145 kohm loads amplifies the difference of the followers' outputs by about 20 and
feeds a PMOS StrongARM latch (4/1 inputs) and the SR latch of before.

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
