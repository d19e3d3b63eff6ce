.subckt lumped_inductor a b l=10n q=8 f0=866e6
l1 a mid {l}
* series loss for quality factor q at f0
r1 mid b {6.283185307*f0*l/q}
.ends lumped_inductor
