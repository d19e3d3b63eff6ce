.subckt cap_bank tank code3 code2 code1 code0 vdd vss

* Each bit is a MIM in series with an nfet switch to vss. The gate resistors stretch the
* bank edges to at least 10 ns, because a fast edge on bit 3 steps the tank and the peak
* detector keeps the overshoot.

* OFF-NODE BIAS
* An off switch's node follows the tank swing through its MIM, so a node held at vdd
* would rise about 0.5 V above vdd at -20 dBm, beyond the switch's rating. The pull-ups
* return to about 0.55 vdd instead, which also keeps the node above vss over the swing
* and the junction reverse biased.
xbias_top vdd off_bias vss sky130_fd_pr__res_high_po w=0.35 l=44.19 ; 45 kohm
xbias_bottom off_bias vss vss sky130_fd_pr__res_high_po w=0.35 l=54.23 ; 55 kohm
xbias_cap off_bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF

* BIT 0
xc0a tank n0 sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75 ; 96 fF unit, about 1.6% of frequency per code
xs0 n0 g0 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; Ron 33 ohm, bit Q near 40, width doubles per bit
xp0 off_bias n0 vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 200 kohm, 5 uA when on
xr0 code0 g0 vss sky130_fd_pr__res_high_po w=0.35 l=248.3 ; 248 kohm, halves per bit for the same RC

* BIT 1
xc1a tank n1 sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75
xc1b tank n1 sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75
xs1 n1 g1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xp1 off_bias n1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr1 code1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=123.67

* BIT 2
xc2a tank n2 sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75
xc2b tank n2 sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75
xc2c tank n2 sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75
xc2d tank n2 sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75
xs2 n2 g2 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xp2 off_bias n2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr2 code2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=61.35

* BIT 3
xc3a tank n3 sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75
xc3b tank n3 sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75
xc3c tank n3 sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75
xc3d tank n3 sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75
xc3e tank n3 sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75
xc3f tank n3 sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75
xc3g tank n3 sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75
xc3h tank n3 sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75
xs3 n3 g3 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
xp3 off_bias n3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr3 code3 g3 vss sky130_fd_pr__res_high_po w=0.35 l=30.14

.ends cap_bank
