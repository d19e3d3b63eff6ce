Detector and comparator design failures
=======================================

These are the versions of the peak detector and the StrongARM comparator that did
not work, in the order they were met. Every run was made with the development
header at the corner named.

Comparator kickback left charge on the hold caps
------------------------------------------------

The first StrongARM precharged only its outputs and the drains of the input pair.
After one decision at 0.9 V common mode, 6.8 mV stayed on an isolated hold cap,
because the tail node was left near ground and recharged only through the input
pair in subthreshold. The gate charge taken during evaluation therefore did not
come back before the next decision. A PMOS now precharges the tail to vdd as well,
so every node around the input pair returns to the same voltage after each
decision. The residual fell to about 0.1 mV (strongarm, strongarm_tb, tt).

Part of the residual seen first came from the bench. With 10 Mohm source resistors
the kick of about 60 mV drove enough current into the cap during evaluation to
leave 0.16 mV. The bench now feeds the caps through 1 Gohm.

SR latch state gave a systematic offset
---------------------------------------

The first latch was a NAND pair driven straight from the StrongARM outputs. The
load on each output then depended on the state of the latch, and the comparator
showed a systematic offset of -5.8 mV with no mismatch, so that +-1 mV was decided
wrongly in two of four cases (strongarm, strongarm_tb, tt). Two equal inverters now
buffer the outputs into a NOR latch, and the offset without mismatch is under
0.02 mV.

Latch mismatch dominated the offset
-----------------------------------

With a short, wide tail (w=8, l=0.15) the input pair ran in strong inversion, and
its gain during integration was only about 3. Mismatch of the small latch devices
(w=2, l=0.15) then gave offsets of -1.1 to -1.7 mV in four of five seeds, although
the input pair alone (w=100, l=1) accounts for about 0.5 mV at one sigma
(strongarm, strongarm_tb, tt, seeds 1 to 5). The tail was narrowed to w=2, l=0.5,
so that the input pair works near weak inversion, and the latch NMOS were made
w=4, l=1. The offsets became -0.5 to +1.0 mV. A still weaker tail (w=1, l=1)
lowered them further but took 10 ns to decide at tt, which was judged too slow.

Detector too slow to reach its peak-detecting regime
----------------------------------------------------

The first detector used a follower of w=3, transmission gates of w=1, l=0.3 and a
10 kohm filter into the hold cap. The held value at 120 mV of carrier was
0.94 V and gave only 2.7 mV/dB (peak_detector, peak_detector_tb, tt). The detector
node was still slewing at the hold, and the gates, near mid rail, had too little
overdrive to let the hold cap follow the filter. The follower and its drain switch
were made w=8, the gates w=4 (NMOS) and w=8 (PMOS) at minimum length, and the
filter 5 kohm. The slope rose to 8.6 mV/dB at tt.

Detector slope at ss, -40 C (open)
----------------------------------

The present detector resets its node and the free hold cap to ground, and the
follower must then climb about 0.9 V within the 75 ns before the hold. At ss,
1.7 V, -40 C the held value at 120 mV of carrier is 0.88 V and the slope is only
2.5 mV/dB, against 8.6 mV/dB at tt and 8.1 mV/dB at ff (peak_detector,
peak_detector_tb). The follower is still slewing at the hold, so the held value
depends more on time than on the carrier. The fix to try next is a reset level a
little below the zero-carrier output, taken from a replica follower with its gate
at vdd, so that only the carrier-dependent part of the climb remains.

Follower gate overstress during reset (open)
--------------------------------------------

While det_reset holds the detector node at ground, the follower's gate sits on the
tank at vdd plus the carrier, so its gate-source voltage reaches 2.2 V at tt,
-25 dBm and about 2.5 V at ff, 1.9 V, -20 dBm, above the 1.8 V rating of the
device. No run has checked its lifetime. The replica reset level planned for the
slope at ss would also keep the gate-source voltage near its normal value.
