.subckt bias_gen ibias vcas ibias_det vdd vss

* PMOS MIRROR, 10 UA A FINGER
* Fingers are kept small in gate area, because pbias carries every mirror gate
* and is the slow node of the loop when the supply ramps in 1 us.
xmpa nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* NMOS 1:4 PAIR AND RB
xmna nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnb nb_drain nbias rb_top vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xrb rb_top vss vss sky130_fd_pr__res_high_po w=1.41 l=17.45
* The cascode on the 4x side holds its drain still as vdd moves, because
* the loop turns any drain-induced change in the 4x current into a change of
* the whole bias.
xmnbc pbias vcas nb_drain vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* IBIAS TO THE CORE MIRROR, 17 FINGERS
* M1 runs below ten times M3 because Ls lifts its source and its drain sits below
* M3's, so 170 uA gives the core its 1.5 mA.
xmout ibias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=204 l=4 nf=17 ad=31.32 as=31.32 pd=221.2 ps=221.2

* IBIAS_DET, 2 FINGERS
xmdet ibias_det pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* VCAS
* Four fingers and a short rcas keep this branch fast, because vcas carries Cb in
* the core and the 4x cascode gate, and its settling after a fast supply ramp
* shows up in the core current.
xmcas_top vcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmcas vcas vcas cas_src vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.78 as=0.78 pd=5.98 ps=5.98
xrcas cas_src vss vss sky130_fd_pr__res_high_po w=1.41 l=40

* START-UP
* The pull-up's gate sits on nbias, so it shuts itself off once the loop runs.
* rsense carries the whole static start-up current and lets a bench read it
* from v(start_top) - v(start_gate).
xmsu start_top nbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsense start_top start_gate vss sky130_fd_pr__res_high_po w=0.35 l=100
xmss start_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmst pbias start_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_gen
