lna_core layout
===============

lna_core and its bank are drawn by one gdstk script, layout/lna_core.py.
``make layout`` runs it with the project's Python and writes
build/layout/lna_core.gds, then renders doc/plots/lna_core_layout.png from that
GDS with KLayout. The script reads every device size from
circuits/lna_core.spice and circuits/cap_bank.spice, so a change of widths,
finger counts, MIM sides or resistor lengths needs only a new run. Only the
script and the PNG are committed.

.. figure:: plots/lna_core_layout.png

   The drawn lna_core as written by ``make layout`` (drawing, not a
   simulation). Metal 4 is ochre, metal 3 cyan, MIM top plates dark brown,
   res_high_po bodies pink.

Floor plan
----------

The cell is 384.0 um by 95.2 um. From left to right:

- A column with Cb (vcas) under Cf (ibias). Their bottom plates are one metal 3
  shape on vss.
- Cin with Ce to its right, under the transistors. The gate taps of M1 and Rg
  come down to metal 4 stubs on Cin's top plate, and a metal 4 bridge joins Ce's
  top plate.
- Rg, upright, left of M3. Its upper head is on the ibias column beside M3.
- M3 and M1 in one row, with M2 stacked on M1 so that M1's drain bar is M2's
  source bar (the mid node is that one metal 1 bar). A substrate tap strip runs
  under the row, up the right side and over M2.
- Rd, then Cfix, C1 and C2 hanging from the tank band. C1's bottom plate
  reaches C2's top plate through a metal 3 tab and via3.
- The bank: a 6 by 6 array of unit MIMs with its bit buses, switches and gate
  lines underneath, and the bank resistors standing to the right of the array.
- The off-node bias of the bank: its divider stands in the resistor field, and
  its 1 pF decoupling MIM to the right of the field, with the top plate brought
  down to the off_bias channel and the bottom plate to the vss rail.

tank runs on a 3 um metal 4 band from M2's drain bar over Rd's tank heads and
the tops of Cfix and C1 to a spine into the bank's top plate sheet. vss is a
metal 1 rail along the bottom edge. Every vss piece reaches it in metal, and
the core has no second ground. There is no n-well in the core, so it holds
substrate taps only.

Devices
-------

Each device kind has one drawing class, placed as a subcell.

.. list-table::
   :header-rows: 1

   * - Kind
     - Drawn as
   * - nfet_01v8, nfet_01v8_lvt
     - One row of w/nf fingers with 0.33 um source and drain stripes, each
       carrying a licon column, li and a metal 1 strip. A poly strap with
       licons under NPC runs along one side. The stripes that cross the strap
       end on the far bar, the others on the near bar. LVTN covers the lvt
       devices.
   * - cap_mim_m3_1
     - capm of w by l over a metal 3 bottom plate with a 0.6 um rim, via3 on a
       0.8 um pitch and a metal 4 top plate. The top plate is the first pin of
       the instance.
   * - res_high_po
     - Poly of width w with the POLYRES body, 2.16 um heads with 0.19 by 2 um
       licon slots, and RPM, PSDM and NPC over the whole cell. Each bank
       resistor is split into an even number of equal segments of at most
       50 um in series, joined head to head on metal 1, so both ends come out
       at the bottom.

Matching
--------

- M3 stands beside M1 in the same row, 2.5 um away, with the same 5 um
  fingers, the same L, the same orientation and its gate strap on the same
  side. Both sit on the same tap strip.
- M2 has M1's finger width and sits directly on M1, which keeps the cascode
  node short.
- The 15 bank units share one array. The inner 4 by 4 block is placed common
  centroid, with bit 3 on the edges, bit 2 on the corners and bits 1 and 0
  around the centre. One of the four centre positions is a dummy with both
  plates on tank.
  A ring of 20 dummies with both plates on vss surrounds the block, so every
  unit has the same neighbours. All unit top plates lie under one metal 4
  sheet, and each bottom plate drops through via2 onto its bit's metal 2
  track in its column.
- The four Rd resistors stand side by side in one implant, all the same way up.

.. list-table:: Bank placement, inner block (row 1 at the bottom)
   :header-rows: 0

   * - row 4
     - bit 2
     - bit 3
     - bit 3
     - bit 2
   * - row 3
     - bit 3
     - bit 1
     - dummy (tank)
     - bit 3
   * - row 2
     - bit 3
     - bit 0
     - bit 1
     - bit 3
   * - row 1
     - bit 2
     - bit 3
     - bit 3
     - bit 2

Ports
-----

Every port is labelled in the top cell on the metal given below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - rf_in
     - metal 3
     - left rim of Cin
   * - rf_out
     - metal 3
     - tab on the right rim of C1
   * - tank
     - metal 4
     - tank band above M2
   * - src
     - metal 1
     - M1 source bar
   * - ibias
     - metal 1
     - M3 drain bar
   * - vcas
     - metal 2
     - vcas route beside Cb
   * - code3 to code0
     - metal 1
     - first head of each bank gate resistor
   * - vdd
     - metal 1
     - joined heads of Rd
   * - vss
     - metal 1
     - left end of the bottom rail

Netlist for simulation
----------------------

Magic extracts one device for every gate stripe, 164 of them in the seven
transistors, and a calibration transient on that netlist took about 290 CPU s
against about 100 s on the schematic. ``make extract`` therefore runs Magic
through ``signoff extract`` with layout/extract.toml, and layout/merge_fingers.py
writes the result back with the fingers of each transistor (same gate, bulk,
model, length and pair of diffusion nets) as one multi-finger device, keeping
every wiring capacitor. signoff signs off that netlist (the ``extracted`` key of
lna_core), and its pex check compares it with the schematic.

Results
-------

``signoff run signoff/lna_core.toml`` in the clean-clone CI run of commit fae4030 gave
SIGNOFF PASS: DRC clean in KLayout and Magic, LVS matched, pex of the merged netlist
accepted, and the planted fault caught by LVS. The core's sizes are those re-centred for
the passive crossings (M1 at W = 200, L = 0.5, C1 2.29 pF, C2 6 pF) with the bank's
off-node bias, and the top level's Ld is 11.7 nH.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - lna_core.area_um2
     - 36,565 um2
   * - lna_core.wiring_fF
     - 1,384 fF

.. list-table:: core_s21, benches/core.sp on the extracted core, dB (limit at least 10)
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 85 C
   * - tt, 1.8 V
     - 10.82
     - 10.89
     - 10.88
   * - ss, 1.7 V
     - 10.43
     - 10.54
     - 10.55
   * - ff, 1.9 V
     - 11.14
     - 11.18
     - 11.15

The breakdown below was read from the first drawing (commit 0b76f52, wiring 1,139 fF,
C2 of 2 pF); the larger C1 and C2 of the re-centred core add their own plate fringe.

Most of the 1,139 fF is the fringe of the MIM plates, about 5% of each MIM,
which lies in parallel with the MIM itself (130 fF gate to rf_in across Cin,
about 105 fF each across Cb and Cf, 100 fF across C2). The parts that move the
circuit are these:

- On the gate, 16 fF to src, 16 fF to vss and 7 fF to mid. Gate to mid can
  only come from M1's drain stripes beside its gates, and its source stripes
  should add about as much to src, which leaves about 9 fF for Ce's fringe.
  All of it adds to Ct, which costs gain.
- On tank, 280 fF in all: 86 fF to vss (Cfix's fringe alone is about 50 fF
  at the 5% seen on the other MIMs), 47 fF to mid
  through M2's interleaved strips, 45 fF across C1, and 94 fF to the bank's bit
  nodes, in parallel with the units and keeping their binary ratio.

The tank capacitance moves the best code about three codes down. The sparam
bench of signoff/rapidtune.toml, which now simulates the extracted core, gave
these figures for the first drawing (commit 0b76f52, before the core was
re-centred) at tt with ``signoff sim signoff/rapidtune.toml sparam --corner
tt -j 2``, against the same bench with ``--schematic``. The present core's
figures are in the README and doc/datasheet.md.

.. list-table:: sparam at tt, 1.8 V (extracted core / schematic core)
   :header-rows: 1

   * - Temperature
     - S21, dB
     - NF, dB
     - S11, dB
     - Best code
   * - -40 C
     - 10.57 / 10.76
     - 1.13 / 1.06
     - -13.9 / -22.8
     - 4 / 7
   * - 27 C
     - 11.02 / 11.16
     - 1.40 / 1.32
     - -14.9 / -21.1
     - 4 / 7
   * - 85 C
     - 11.23 / 11.34
     - 1.63 / 1.54
     - -15.3 / -20.1
     - 4 / 7

At ss the same bench gave S21 of 10.28 dB, S11 of -11.1 dB and best code 1 at
-40 C, and at ff 10.71 dB, -17.2 dB and code 7. The extra gate capacitance
moves the input match, and at ss the tank sits one code above the bottom of the
bank. On a scratch copy with Cfix at 19 um by 19 um, the core bench gave best
code 7 at tt and 4 at ss, with S21 of 10.54 dB at tt, -40 C and 10.19 dB at
ss, -40 C, so centring costs about 0.1 dB of the worst S21. The schematic keeps
Cfix at 22.32 um until the gain is re-centred.

The calibration bench also runs on the extracted core. ``signoff sim
signoff/rapidtune.toml calibration --corner tt --samples 0 -j 2`` ended at
code 3 from starts 0 and 15 (best code 4), with S21 of 11.02 dB, a loss of
0.007 dB, search times of 1.33 and 3.13 us and 3.69 mW. At ss (1.7 V, -40 C)
the same command ended at code 1 from both starts, with S21 of 10.28 dB, no
loss, search times of 0.93 and 3.33 us and 2.38 mW. The calibration at ff and
its mismatch samples were not run.

We also ran the script on a scratch copy with other sizes (M1 in 50 fingers,
M2 at 330 um in 66 fingers, Cin 35 um, Ce 9.5 um, Cfix 20 um, C1 23 um, units
7.2 um, Rd 12 um, Rg 25 um, the bit 0 gate resistor 300 um) and with a
100 um plus 100 um divider feeding the pull-ups from a new node. DRC and LVS
passed with no change to the script (area 33,511 um2). A new resistor in the
bank is drawn in the resistor field and wired by its nets: a net other than a
bit bus, vss or a code gets its own gate line.

Not run here: the whole ``signoff run signoff/rapidtune.toml``, antenna rules
and density (signoff runs neither on this cell).

Design failures
---------------

Tap strips overlapping at the corners
   The first tap ring drew the right column over the ends of the bottom and
   top strips. Their licon and mcon arrays sat on different grids, and the
   DRC of ``signoff run signoff/lna_core.toml --only drc`` failed licon.1,
   licon.2, ct.1 and ct.2. The column now stops at the strips' edges.

li notches at tap joints
   With li inset 0.05 um from the tap edges, the joints of the ring left
   notches narrower than 0.17 um (li.3 in KLayout and Magic, same run). li now
   covers the whole tap.

Vias on a 0.5 um MIM rim
   The bottom plate taps and the dummy shorts put via2 and via3 0.25 um from
   the capm edge, which left 0.05 um of metal 3 outside them (m3.4 and via3.4,
   same run). The rim is now 0.6 um.

Two via arrays on one gate line
   A gate resistor's riser and its switch's gate stub landed on the same gate
   line less than 1 um apart. Their via1 arrays were centred on different
   boxes and came 0.125 um apart (via.2, same run). We first joined such pairs
   on metal 2. The later floor plan puts the resistors right of the array,
   far from the switch pads.

vdd shorted to vss
   ``signoff run signoff/lna_core.toml --only drc,lvs`` reported the ports vdd
   and vss shorted. The vdd gate line ran to the field's right edge and
   touched the rail's riser to the switch tap, so the substrate took the vdd
   label. The riser moved 2 um right, and the present floor plan has no riser
   there at all.

Core bench printed the code
   The first benches/core.sp kept its S21 vector in the ac plot, which the loop
   destroyed, and it printed s21_db = 15 at every point of ``signoff sim
   signoff/lna_core.toml core --corner tt``. Indexing the one-point ac result
   then failed with "indexing a scalar". The vectors now live in the const
   plot, as in the sparam bench, and the one-point result is used as a scalar.
