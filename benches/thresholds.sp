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
* Each sweep is a ramp of 36 us from the held state's operating point, 50 mV/us at 1.8 V,
* with a step of at most 20 ns (1 mV), slow against the logic: the up and down ramps read
* alike, as a DC sweep would. ngspice's .dc under the HSPICE compatibility that the
* sign-off sets runs gmin stepping at nearly every point of this macro, and took 4
* minutes for one 1 mV sweep; the ramp takes seconds.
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

* MACRO AND LOAD
xdut vdd 0 vin vout iref pd code0 code1 shadowband
xload vout 0 bench_load

.control
save vdd pd code0 code1 xdut.en0 xdut.en1 xdut.en2 xdut.en3 xdut.enb0 xdut.enb1 xdut.enb2 xdut.enb3 xdut.pdo xdut.pdbo
op
let high = v(vdd)
set vh = "$&high"

* PD, held: code3
alter @vc0[pwl] = [ 0 $vh 1 $vh ]
alter @vc1[pwl] = [ 0 $vh 1 $vh ]
alter @vpd[pwl] = [ 0 0 36e-6 $vh ]
tran 20n 36u 0 20n
wrdata th_pd_code3_up.txt v(pd) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)
alter @vpd[pwl] = [ 0 $vh 36e-6 0 ]
tran 20n 36u 0 20n
wrdata th_pd_code3_down.txt v(pd) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)

* CODE0, held: code1lo
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vc1[pwl] = [ 0 0 1 0 ]
alter @vc0[pwl] = [ 0 0 36e-6 $vh ]
tran 20n 36u 0 20n
wrdata th_code0_code1lo_up.txt v(code0) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)
alter @vc0[pwl] = [ 0 $vh 36e-6 0 ]
tran 20n 36u 0 20n
wrdata th_code0_code1lo_down.txt v(code0) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)

* CODE0, held: code1hi
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vc1[pwl] = [ 0 $vh 1 $vh ]
alter @vc0[pwl] = [ 0 0 36e-6 $vh ]
tran 20n 36u 0 20n
wrdata th_code0_code1hi_up.txt v(code0) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)
alter @vc0[pwl] = [ 0 $vh 36e-6 0 ]
tran 20n 36u 0 20n
wrdata th_code0_code1hi_down.txt v(code0) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)

* CODE1, held: code0lo
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vc0[pwl] = [ 0 0 1 0 ]
alter @vc1[pwl] = [ 0 0 36e-6 $vh ]
tran 20n 36u 0 20n
wrdata th_code1_code0lo_up.txt v(code1) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)
alter @vc1[pwl] = [ 0 $vh 36e-6 0 ]
tran 20n 36u 0 20n
wrdata th_code1_code0lo_down.txt v(code1) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)

* CODE1, held: code0hi
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vc0[pwl] = [ 0 $vh 1 $vh ]
alter @vc1[pwl] = [ 0 0 36e-6 $vh ]
tran 20n 36u 0 20n
wrdata th_code1_code0hi_up.txt v(code1) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)
alter @vc1[pwl] = [ 0 $vh 36e-6 0 ]
tran 20n 36u 0 20n
wrdata th_code1_code0hi_down.txt v(code1) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.pdo) v(xdut.pdbo)
.endc
.end
