* shadowband thresholds: VIL and VIH of the logic pins PD, CODE0 and CODE1
*
* Each pin is swept through its 1 kOhm from 0 V to VDD and back, with the other two pins
* held, and the control logic's buffered outputs are read at the macro's level (EN3:0,
* ENB3:0, PDO, PDBO). The outputs a pin drives are those whose levels at the sweep's two
* ends differ by more than half the supply. On each sweep:
*   VIL = the highest input up to which every output the pin drives stays within 10 % of
*         VDD of its level at 0 V in;
*   VIH = the lowest input from which every such output stays within 10 % of VDD of its
*         level at VDD in.
* The datasheet's VIL is the least over the sweeps of a pin (both directions, each held
* state of the other pins), its VIH the greatest. Held states: PD with code 3 (it then
* drives all ten outputs); CODE0 with CODE1 low (through the decoder's NOR, code 0 to 1)
* and high (through its NAND, code 2 to 3); CODE1 with CODE0 low (code 0 to 2) and high
* (code 1 to 3).
*
* Each sweep starts from the held state's operating point, runs in 2 us to a quarter of
* VDD, then slowly, in 360 us (2.5 mV/us at 1.8 V, a step of at most 100 ns), to three
* quarters, in 2 us to the far rail, and holds there 2 us. The outputs lag a faster ramp:
* at ss_cold a 36 us ramp read PD's VIL 8 mV apart up and down; at this rate the two
* agree within 1 mV, and within 0.5 mV of a .dc sweep. The post script fails a threshold
* outside the slow stretch (--window). ngspice's .dc under the HSPICE compatibility that
* the sign-off sets runs gmin stepping at nearly every point of this macro, and took 4
* minutes for one 1 mV sweep.
.include benches/fixture.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup vrs 0 {vdd}
xref iref_src vrs bench_iref
viref iref_src iref 0

* INPUT
vsig sig 0 dc {vdd/2}
rsig sig vin 1k

* PINS
* each pin's level is a PWL that the sweeps below set: flat where a pin is held
vpd pdr 0 dc 0 pwl(0 0 1 0)
rpd pdr pd 1k
vc0 c0r 0 dc 0 pwl(0 0 1 0)
rc0 c0r code0 1k
vc1 c1r 0 dc 0 pwl(0 0 1 0)
rc1 c1r code1 1k
* mode TUNE = 0, the clock held low
vclk clkr 0 dc 0
rclk clkr clk 1k
vtun tunr 0 dc 0
rtun tunr tune 1k

* MACRO AND LOAD
xdut vdd 0 vin vout iref pd code0 code1 clk tune shadowband
xload vout 0 bench_load

.control
save vdd pd code0 code1 xdut.en0 xdut.en1 xdut.en2 xdut.en3 xdut.enb0 xdut.enb1 xdut.enb2 xdut.enb3 xdut.pdo xdut.pdbo
op
let high = v(vdd)
set vh = "$&high"
let lo = 0.25*high
let hi = 0.75*high
set vlo = "$&lo"
set vhi = "$&hi"

* PD, held: code3
alter @vc0[pwl] = [ 0 $vh 1 $vh ]
alter @vc1[pwl] = [ 0 $vh 1 $vh ]
alter @vpd[pwl] = [ 0 0 2e-6 $vlo 362e-6 $vhi 364e-6 $vh 366e-6 $vh ]
tran 100n 366u 0 100n
wrdata th_pd_code3_up.txt v(pd) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)
alter @vpd[pwl] = [ 0 $vh 2e-6 $vhi 362e-6 $vlo 364e-6 0 366e-6 0 ]
tran 100n 366u 0 100n
wrdata th_pd_code3_down.txt v(pd) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)

* CODE0, held: code1lo
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vc1[pwl] = [ 0 0 1 0 ]
alter @vc0[pwl] = [ 0 0 2e-6 $vlo 362e-6 $vhi 364e-6 $vh 366e-6 $vh ]
tran 100n 366u 0 100n
wrdata th_code0_code1lo_up.txt v(code0) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)
alter @vc0[pwl] = [ 0 $vh 2e-6 $vhi 362e-6 $vlo 364e-6 0 366e-6 0 ]
tran 100n 366u 0 100n
wrdata th_code0_code1lo_down.txt v(code0) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)

* CODE0, held: code1hi
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vc1[pwl] = [ 0 $vh 1 $vh ]
alter @vc0[pwl] = [ 0 0 2e-6 $vlo 362e-6 $vhi 364e-6 $vh 366e-6 $vh ]
tran 100n 366u 0 100n
wrdata th_code0_code1hi_up.txt v(code0) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)
alter @vc0[pwl] = [ 0 $vh 2e-6 $vhi 362e-6 $vlo 364e-6 0 366e-6 0 ]
tran 100n 366u 0 100n
wrdata th_code0_code1hi_down.txt v(code0) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)

* CODE1, held: code0lo
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vc0[pwl] = [ 0 0 1 0 ]
alter @vc1[pwl] = [ 0 0 2e-6 $vlo 362e-6 $vhi 364e-6 $vh 366e-6 $vh ]
tran 100n 366u 0 100n
wrdata th_code1_code0lo_up.txt v(code1) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)
alter @vc1[pwl] = [ 0 $vh 2e-6 $vhi 362e-6 $vlo 364e-6 0 366e-6 0 ]
tran 100n 366u 0 100n
wrdata th_code1_code0lo_down.txt v(code1) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)

* CODE1, held: code0hi
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vc0[pwl] = [ 0 $vh 1 $vh ]
alter @vc1[pwl] = [ 0 0 2e-6 $vlo 362e-6 $vhi 364e-6 $vh 366e-6 $vh ]
tran 100n 366u 0 100n
wrdata th_code1_code0hi_up.txt v(code1) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)
alter @vc1[pwl] = [ 0 $vh 2e-6 $vhi 362e-6 $vlo 364e-6 0 366e-6 0 ]
tran 100n 366u 0 100n
wrdata th_code1_code0hi_down.txt v(code1) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)
.endc
.end
