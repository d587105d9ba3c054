* shadowband ac at the codes of the including deck's parameter codes
.include benches/fixture.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup vrs 0 {vdd}
xref iref_src vrs bench_iref
viref iref_src iref 0

* INPUT
vsig sig 0 dc {vdd/2} ac 1
rsig sig vin 1k

* PINS
vpd pdr 0 dc 0
rpd pdr pd 1k
vc0 c0r 0 dc 0
rc0 c0r code0 1k
vc1 c1r 0 dc 0
rc1 c1r code1 1k
* mode TUNE = 0, the clock held low
vclk clkr 0 dc 0
rclk clkr clk 1k
vtun tunr 0 dc 0
rtun tunr tune 1k

* CODES RUN
* bit k of the deck's parameter codes runs code k, read by the control block from a
* source on a node of its own
vcodes codemask 0 dc {codes}

* OPERATING POINT
* 100 GOhm from every node to ground: with CLK held low, the nodes between two off
* devices in ctrl's gates and tune's switched-capacitor nodes have no DC path but
* leakage, and Newton, gmin stepping and source stepping all failed on 13 of the 30
* mismatch samples, which then fell back to ngspice's transient op (four times the run's
* time, its latches metastable: the supply current at code 3 read 1 % high in one
* sample). 1 TOhm left two samples on the transient op. Beside the highest node
* resistance on the signal path (an integrator's output, about 0.5 MOhm) the shunt is
* 2e5 times larger
.option rshunt=1e11

* MACRO AND LOAD
xdut vdd 0 vin vout iref pd code0 code1 clk tune shadowband
xload vout 0 bench_load

.control
* pins and sources only: a drawn block is simulated as its extraction, whose devices are
* renumbered (the units' tail currents are the fbamp bench's, through its supply pins)
save vout vdd vdd#branch
let high = @vdd[dc]
set vh = "$&high"
let mask = @vcodes[dc]
foreach code 0 1 2 3
  let bit = floor(mask/2^$code) - 2*floor(mask/2^($code + 1))
  if bit < 0.5
    continue
  end
  let b1 = floor($code/2)
  let b0 = $code - 2*b1
  let c0v = $vh*b0
  let c1v = $vh*b1
  alter vc0 dc = $&c0v
  alter vc1 dc = $&c1v
  op
  let idd = -i(vdd)*1e6
  let vo = v(vout)
  echo "idd_c{$code}_ua = $&idd"
  echo "vout_c{$code}_v = $&vo"
* an operating point that failed quietly writes no data, so the finder fails
  if abs(vo - $vh/2) < 0.15
    ac dec 200 1meg 100meg
    wrdata ac_c{$code}.txt v(vout)
  else
    echo "operating point off at code $code"
  end
end
.endc
