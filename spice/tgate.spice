.subckt tgate a b en enb vdd vss

* low-threshold devices: at 1.05 v and 1.62 v, -40 c, a standard pair measured 14 mohm on, this one 27 kohm
* l of 1 um holds the off gate under 1 pa at ff and 85 c
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tgate
