* StrongARM comparator latch

* latch and buffer gates, near minimum size for light loads
.subckt sa_nor vdd vss a b y
XP0 stack a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XP1 y b stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XN0 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sa_nor

.subckt sa_inv vdd vss a y
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sa_inv

.subckt strongarm vddd vss cmp_clk inp inn cmp_out
* clocked tail, weak so that the pair integrates before the latch fires
XMT tail cmp_clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair, WL=1 for about 7 mV offset sigma before the preamplifier gain;
* its gate charge sets the kickback on the preamplifier
XM1 dp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 dn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair, L=0.3 for matching; xp falls when inp is higher
XM3 xp xn dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 xn xp dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 xp xn vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 xn xp vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reset all four inner nodes to vddd while cmp_clk is low, so that no charge
* from the last decision is left on the pair drains. Sized to settle in 1 ns.
XR1 xp cmp_clk vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 xn cmp_clk vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 dp cmp_clk vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4 dn cmp_clk vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Buffer both sides before the SR latch. A latch gate on xp and xn would load
* them by the last decision and give the comparator a memory.
XIP vddd vss xp decide_p sa_inv
XIN vddd vss xn decide_n sa_inv

* SR latch holds the decision through reset
XS1 vddd vss decide_p q qb sa_nor
XS2 vddd vss decide_n qb q sa_nor

* output buffer
XBP cmp_out qb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XBN cmp_out qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* estimated wire loads
CWTAIL tail vss 1f
CWDP dp vss 1f
CWDN dn vss 1f
CWXP xp vss 2f
CWXN xn vss 2f
CWDECP decide_p vss 1f
CWDECN decide_n vss 1f
CWQ q vss 1f
CWQB qb vss 1f
CWOUT cmp_out vss 5f
CWCLK cmp_clk vss 5f
.ends strongarm
