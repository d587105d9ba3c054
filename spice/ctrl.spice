* shadowband control: code decoder, break-before-make enables, power-down buffers; CLK gated
* by PD, the chopper's fclk/2 phase, the lock counter and the bias-current selects of the
* gm tuning loop

* GATES
* small logic sizes: 452 uA/um nfet and 151 uA/um pfet at full drive (tt L 0.15, gm/ID 1.0 and 1.3),
* so the pfet is twice as wide; the loads are a few switch gates
* pfets at L 0.18: an off W 0.84 pfet leaks 37 nA at L 0.15 and 1.4 nA at L 0.18 (ff, 85 C),
* and in power-down the off pfets set the macro's current
.subckt ctrl_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ctrl_inv

.subckt ctrl_nor2 a b y vdd vss
* series pfets twice as wide
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ctrl_nor2

.subckt ctrl_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ctrl_nand2

* LOW-LEAKAGE GATES of the flip-flops
* In power-down the ten flip-flops hold 28 gate outputs low, through 64 off pfets on VDD:
* an off W 0.84 pfet with 1.98 V across it leaks 4.9 nA at L 0.18 and 0.07 nA at L 0.25
* (ff, 85 C; the kit's models in ngspice, one device at .op). The flip-flops switch at
* 16 MHz at most, so their pfets take L 0.25, for a pull-up about 40% slower.
.subckt ctrl_nand2_ll a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ctrl_nand2_ll

.subckt ctrl_nand3_ll a b c y vdd vss
* three series nfets three times the inverter's width, so the pull-down matches it; the
* parallel pfets as in ctrl_nand2_ll
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
.ends ctrl_nand3_ll

* Rising-edge D flip-flop with asynchronous clear (clrb low: q low, qb high), static, six
* low-leakage gates in the classic edge-triggered arrangement: n2 and n3 stay high while
* ck is low, and n4, n1 follow d; ck's rise pulls n2 (d high) or n3 (d low) low, which
* sets or resets the output pair q, qb and locks the other side, so that d may change
* while ck is high. Clear holds n2, n4 and qb high, so q falls and stays low whatever ck
* does; clear released with ck high leaves q low until the next rising edge.
.subckt ctrl_dffr d ck clrb q qb vdd vss
xg1 n4 n2 n1 vdd vss ctrl_nand2_ll
xg2 n1 ck clrb n2 vdd vss ctrl_nand3_ll
xg3 n2 ck n4 n3 vdd vss ctrl_nand3_ll
xg4 n3 d clrb n4 vdd vss ctrl_nand3_ll
xg5 n2 qb q vdd vss ctrl_nand2_ll
xg6 q n3 clrb qb vdd vss ctrl_nand3_ll
.ends ctrl_dffr

* One enable pair. EN may rise only once ENB is low at the output, and ENB only once EN is
* low, because each NOR takes the other side's buffered output: the unit tail gate is
* never joined to VBNU and VSS at once.
.subckt ctrl_bbm x xb en enb vdd vss
xnen xb enb nen vdd vss ctrl_nor2
xnenb x en nenb vdd vss ctrl_nor2
xe1 nen en_d vdd vss ctrl_inv
xe2 en_d en vdd vss ctrl_inv
xb1 nenb enb_d vdd vss ctrl_inv
xb2 enb_d enb vdd vss ctrl_inv
.ends ctrl_bbm

.subckt ctrl pd code0 code1 clk tune mclk en0 en1 en2 en3 enb0 enb1 enb2 enb3 pdo pdbo ck chp
+ chpb seli selt vdd vss
* POWER-DOWN BUFFERS
xpd1 pd pdb_i vdd vss ctrl_inv
xpd2 pdb_i pd_i vdd vss ctrl_inv
xpd3 pd_i pdbo vdd vss ctrl_inv
xpd4 pdb_i pdo vdd vss ctrl_inv

* DECODER
* code k enables groups 0 to k: 1, 2, 4, 8 units
xor_n code0 code1 any_n vdd vss ctrl_nor2
xand_n code0 code1 both_n vdd vss ctrl_nand2
xc1b code1 code1_n vdd vss ctrl_inv
xx1 pd_i any_n x1 vdd vss ctrl_nor2
xx2 pd_i code1_n x2 vdd vss ctrl_nor2
xx3 pd_i both_n x3 vdd vss ctrl_nor2
xi1 x1 xb1 vdd vss ctrl_inv
xi2 x2 xb2 vdd vss ctrl_inv
xi3 x3 xb3 vdd vss ctrl_inv

* ENABLE PAIRS
xg0 pdb_i pd_i en0 enb0 vdd vss ctrl_bbm
xg1 x1 xb1 en1 enb1 vdd vss ctrl_bbm
xg2 x2 xb2 en2 enb2 vdd vss ctrl_bbm
xg3 x3 xb3 en3 enb3 vdd vss ctrl_bbm

* CLOCK
* CLK meets a NAND with not-PD first, on the input next to the output: in power-down the
* lower nfet is off and the pfet on not-PD holds ckn high, so a running CLK moves only
* that gate's input; no inverter sees it
xckg clk pdb_i ckn vdd vss ctrl_nand2
* ck to the tuning cell's non-overlapping generator (about 20 fF); its own inverter, so
* that load does not slow the edge that the flip-flops see
xcko ckn ck vdd vss ctrl_inv
xcki ckn ck_i vdd vss ctrl_inv

* CHOPPER PHASE
* fclk/2: a flip-flop toggling on ck's rise, cleared by PD; each output through its own
* inverter to a few switch gates (about 30 fF)
xfc chq_b ck_i pdb_i chq chq_b vdd vss ctrl_dffr
xchp chq_b chp vdd vss ctrl_inv
xchpb chq chpb vdd vss ctrl_inv

* LOCK COUNTER
* cleared by PD and by the missing-clock flag, each at once (rstn low)
xrs pd_i mclk rstn vdd vss ctrl_nor2
xrsi rstn rst vdd vss ctrl_inv
* ck reaches the counter while it is not locked: lock rises a ripple of nine stages after
* the 256th rising edge, and in the high phase it cuts that phase short, later it finds
* ckc low already; neither makes an edge, and the count holds until a clear
xckc ckn lock ckc vdd vss ctrl_nor2
* nine toggling stages in a ripple: each counts its neighbour's falls, and the ninth rises
* at the 256th rising edge of ck and is the lock. Each stage's clock comes through an
* inverter from its neighbour's q, not from the qb that also feeds the neighbour's own d:
* a clock net of its own, two gate loads, with a sharp edge
xf0 cb0 ckc rstn c0 cb0 vdd vss ctrl_dffr
xk1 c0 k1 vdd vss ctrl_inv
xf1 cb1 k1 rstn c1 cb1 vdd vss ctrl_dffr
xk2 c1 k2 vdd vss ctrl_inv
xf2 cb2 k2 rstn c2 cb2 vdd vss ctrl_dffr
xk3 c2 k3 vdd vss ctrl_inv
xf3 cb3 k3 rstn c3 cb3 vdd vss ctrl_dffr
xk4 c3 k4 vdd vss ctrl_inv
xf4 cb4 k4 rstn c4 cb4 vdd vss ctrl_dffr
xk5 c4 k5 vdd vss ctrl_inv
xf5 cb5 k5 rstn c5 cb5 vdd vss ctrl_dffr
xk6 c5 k6 vdd vss ctrl_inv
xf6 cb6 k6 rstn c6 cb6 vdd vss ctrl_dffr
xk7 c6 k7 vdd vss ctrl_inv
xf7 cb7 k7 rstn c7 cb7 vdd vss ctrl_dffr
xk8 c7 k8 vdd vss ctrl_inv
xf8 lockb k8 rstn lock lockb vdd vss ctrl_dffr

* BIAS-CURRENT SELECTS
* TUNE buffered at its pin
xtu1 tune tune_n vdd vss ctrl_inv
xtu2 tune_n tune_i vdd vss ctrl_inv
* want_t: not PD, TUNE, locked and no missing-clock flag; the flag's term through rst acts
* at once, ahead of the counter's clear
xst1 tune_i lock tl_n vdd vss ctrl_nand2
xst2 tl_n rst want_t vdd vss ctrl_nor2
xst3 want_t st_n vdd vss ctrl_inv
* want_i: not PD and not want_t
xsi1 pd_i want_t want_i vdd vss ctrl_nor2
xsi2 want_i si_n vdd vss ctrl_inv
* the enable pairs' break-before-make cell, driven by two active-low requests in place of
* a complementary pair: selt rises only once seli is low, and the reverse; in power-down
* both requests are high and both selects low
xsel si_n st_n selt seli vdd vss ctrl_bbm
.ends ctrl
