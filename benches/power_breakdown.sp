* shadowband power-down current by branch: a schematic run (signoff sim ... --schematic), since
* it reads devices inside the blocks; the rows take power-down current from benches/power.sp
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
* PD high
vpd pdr 0 dc {vdd}
rpd pdr pd 1k
vc0 c0r 0 dc {vdd}
rc0 c0r code0 1k
vc1 c1r 0 dc {vdd}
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
* BREAKDOWN
* channel current of the devices that take each branch's current from the VDD or IREF pin,
* from the power-down operating point: in a transient, devices on at near-zero VDS read
* nA of solver error (xpu1 4.7 nA against 30 pA in the operating point, ff_hot); the
* junction and gate-induced leakage of every device is left in the rest
op
let ipd_op = i(viref) - i(vdd)
set pf = msky130_fd_pr__pfet_01v8[id]
* divider switches: the pfets between VDD and the VCMR and VCM dividers
let i_div = @m.xdut.xbias.xsp1.$pf + @m.xdut.xbias.xsp2.$pf
* mirrors: the constant-gm reference's mirror, its copy to VBNU, the pull-up that holds
* them off, and the start-up's sensing pull-up
let i_mir = @m.xdut.xbias.xgp1a.$pf + @m.xdut.xbias.xgp1b.$pf + @m.xdut.xbias.xgp2a.$pf
let i_mir = i_mir + @m.xdut.xbias.xgp2b.$pf + @m.xdut.xbias.xgp3a.$pf
let i_mir = i_mir + @m.xdut.xbias.xgp3b.$pf + @m.xdut.xbias.xgpu.$pf + @m.xdut.xbias.xst1.$pf
* IREF switch: all of the IREF pin's current passes it
let i_sw = @m.xdut.xbias.xsw.msky130_fd_pr__nfet_01v8_lvt[id]
* logic: every ctrl pfet whose source is on VDD
let i_logic = 0
foreach d xand_n xckg xst1
  let i_logic = i_logic + @m.xdut.xctrl.{$d}.xpa.$pf + @m.xdut.xctrl.{$d}.xpb.$pf
end
foreach d xpd1 xpd2 xpd3 xpd4 xc1b xi1 xi2 xi3 xcko xcki xchp xchpb xrsi xtu1 xtu2 xst3 xsi2
  let i_logic = i_logic + @m.xdut.xctrl.{$d}.xp.$pf
end
foreach d xk1 xk2 xk3 xk4 xk5 xk6 xk7 xk8
  let i_logic = i_logic + @m.xdut.xctrl.{$d}.xp.$pf
end
foreach d xor_n xx1 xx2 xx3 xrs xckc xst2 xsi1
  let i_logic = i_logic + @m.xdut.xctrl.{$d}.xpa.$pf
end
foreach g xg0 xg1 xg2 xg3 xsel
  foreach d xe1 xe2 xb1 xb2
    let i_logic = i_logic + @m.xdut.xctrl.{$g}.{$d}.xp.$pf
  end
  foreach d xnen xnenb
    let i_logic = i_logic + @m.xdut.xctrl.{$g}.{$d}.xpa.$pf
  end
end
* the flip-flops: two nand2 and four nand3 each
foreach f xfc xf0 xf1 xf2 xf3 xf4 xf5 xf6 xf7 xf8
  foreach d xg1 xg5
    let i_logic = i_logic + @m.xdut.xctrl.{$f}.{$d}.xpa.$pf + @m.xdut.xctrl.{$f}.{$d}.xpb.$pf
  end
  foreach d xg2 xg3 xg4 xg6
    let i_logic = i_logic + @m.xdut.xctrl.{$f}.{$d}.xpa.$pf + @m.xdut.xctrl.{$f}.{$d}.xpb.$pf
    let i_logic = i_logic + @m.xdut.xctrl.{$f}.{$d}.xpc.$pf
  end
end
let t = ipd_op*1e6
echo "ipd_op_ua = $&t"
let t = i_div*1e6
echo "ipd_div_ua = $&t"
let t = i_mir*1e6
echo "ipd_mirror_ua = $&t"
let t = i_logic*1e6
echo "ipd_logic_ua = $&t"
let t = i_sw*1e6
echo "ipd_irefsw_ua = $&t"
let t = (ipd_op - i_div - i_mir - i_logic - i_sw)*1e6
echo "ipd_rest_ua = $&t"
.endc
.end
