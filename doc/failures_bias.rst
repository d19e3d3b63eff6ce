Bias generator: design failures
===============================

These are the versions of bias_gen that did not work, in the order we met
them. Each run named here is the bias_gen testbench or a DC sweep of the same
circuit at the corner given.

Core stand-in without a cascode
-------------------------------

The first testbench fed M1's drain straight from vdd through the 12 nH
inductor, as the plan's stand-in does. At tt the core read 2.5 mA instead of
1.5 mA, because M1 then sees 1.8 V on its drain against M3's 0.78 V, and DIBL
at l=0.15 is strong. We put a cascode M2 (w=100, l=0.15, gate on vcas) into the
stand-in. M1's drain then sits at 0.44 V and the ratio fell to 7.8, so M3 in
the stand-in is 7.75 um wide instead of W1/10 to read 1.5 mA. The real core
will need the same correction or a longer M3 and M1.

Compensation resistor across the 1x diode
-----------------------------------------

To flatten the temperature coefficient we tried a res_high_po from nbias to
vss, in parallel with the 1x diode, so that part of the current would follow
VGS/R. The DC temperature sweep at tt, ss and ff looked flat, but the start-up
device was still on at every temperature of the tt sweep. In the square-law
picture the loop has no operating point of its own once VGS/R approaches the
branch current, so the start-up was setting the current. We removed the
resistor.

Late start-up
-------------

The first start-up pulled pbias into nbias through a 1 um device, with a
pull-up of l=20 whose gate sits on nbias. In the 1 us ramp at tt it fired only
at 1.2 us and settle_us was 0.93. nbias had drifted up to 0.45 V during the
ramp, which starved the pull-up, and the start device's source on nbias left
it little gate drive. We shortened the pull-up to l=4 and returned the start
device's source to vss. Together with the changes of the next section, the
1 us ramp now gives settle_us = 0.01.

Supply sensitivity in the 20 us ramp
------------------------------------

With l=2 PMOS and l=1 NMOS the core current moved 2.8% per 100 mV of vdd at
tt, and the 20 us ramp gave settle_us = 1.18. In a 1:4 beta multiplier any
drain-induced change in the 4x current, or in the PMOS that feeds the 1x
diode, shifts the whole bias. Longer devices alone left ibias at 1.26% per
100 mV with PMOS l=4 and NMOS l=2, and at 1.0% with both at l=4. A cascode on
the 4x side, gated by
vcas, brought ibias to 0.56% and the core to 1.2% per 100 mV (DC sweep, tt),
and settle_us for the 20 us ramp to 0.23.

Core current spread over the startup points (open)
--------------------------------------------------

The constant-gm bias sets gm against Rb, so its current goes inversely with
mobility and with Rb squared. That is the intent, but the startup row also fails any
point whose end current is more than 20% from 1.5 mA. With the current design
the testbench gives:

========  =====  =====  =====
Corner    -40 C  27 C   85 C
========  =====  =====  =====
tt        1.03   1.50   1.90
ss        0.90   1.26   1.56
ff        1.21   1.87   2.45
========  =====  =====  =====

Core current in mA at the end of the run, each corner at its own supply. Five of the nine points are outside
1.2 to 1.8 mA, so the row prints the run length there, although the start-up
itself settles within 0.8 us at all nine points when the window is left out.
In DC temperature sweeps of the first draft, no multiplier geometry (NMOS l
from 0.15 to 4 um) gave less than a 1.8:1 spread of the output current over
the nine points, while a 1.5:1 spread is the most the window allows. A VGS/R
reference with the same Rb width gave 1.41:1 to 1.54:1 in the same sweep,
depending on its sizes. That fits the window only narrowly and no longer holds
gm1 against Rb. The choice between the two is left open in this cut.
