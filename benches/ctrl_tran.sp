* shadowband ctrl alone: clock gating, chopper phase, lock counter and bias-current selects
* of the transistor netlist against the behaviour that the RTL's bench checks
*
* CLK runs at 16 MHz throughout (62.5 ns, rising at 10 ns + k periods, 1 ns edges, through
* 1 kOhm). Every pin comes through 1 kOhm with 1 ns edges. PD, TUNE and the flag change a
* quarter period before a rising edge of CLK (mid low phase), the flag's rise in mid high
* phase:
*   0 to 0.994 us    PD high, TUNE = 1: ck quiet, chopper low, both selects low; ipd
*   0.994 us         wake
*   2.994 us         PD again after 32 periods, with CLK running
*   3.494 us         wake: the count starts over
*   19.45 us         the hand-over to ITUNE at the 256th rising edge of ck
*   20.68 to 21.62   TUNE = 0: IREF at once, back to ITUNE at once (still locked)
*   22.59 us         the missing-clock flag rises: fallback to IREF at once
*   23.81 us         the flag falls: a new count, hand-over at 39.76 us
*   40.68 us         PD with CLK running, to the end at 41.5 us
* Codes at 3, every enable on. Loads: ck 20 fF (the tuning cell's clock generator), chp
* and chpb 30 fF each (the chopper's switch gates), seli and selt 10 fF (a bias switch
* gate each), each enable 20 fF (the gm units' switch gates).
*
* Prints "name = number": handover_periods and handover_mclk_periods (ck's rising edges
* from the wake, or from the flag's fall, to selt's rise), handover_delay_ns (from the
* 256th edge), the selects' worst overlap_ns (both above half the supply) and smallest
* dead_ns (both below it) over their six changes, fallback_ns (the flag's rise to seli's
* rise) and fallback_selt_ns (to selt's fall), chp_period_ns, ck_to_chp_ns, the largest
* ck, chp, seli and selt and the smallest chpb in power-down (pd_*_max_v, pd_chpb_min_v),
* the selects with TUNE = 0 (tune0_*_v), ipd_ua (I(VDD) in power-down with CLK running,
* over 12 whole periods), and tran_failures: the checks below that miss.

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
vclk clkr 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
rclk clkr clk 1k

* PINS
vpd pdr 0 pwl(0 {vdd} 994.375n {vdd} 995.375n 0 2994.375n 0 2995.375n {vdd}
+ 3494.375n {vdd} 3495.375n 0 40681.875n 0 40682.875n {vdd})
rpd pdr pd 1k
vtune tuner 0 pwl(0 {vdd} 20681.875n {vdd} 20682.875n 0 21619.375n 0 21620.375n {vdd})
rtune tuner tune 1k
vmclk mclkr 0 pwl(0 0 22588.125n 0 22589.125n {vdd} 23806.875n {vdd} 23807.875n 0)
rmclk mclkr mclk 1k
vc0 c0r 0 dc {vdd}
rc0 c0r code0 1k
vc1 c1r 0 dc {vdd}
rc1 c1r code1 1k

* DEVICE AND LOADS
xdut pd code0 code1 clk tune mclk en0 en1 en2 en3 enb0 enb1 enb2 enb3 pdo pdbo ck chp chpb
+ seli selt vdd 0 ctrl
cck ck 0 20f
cchp chp 0 30f
cchpb chpb 0 30f
cseli seli 0 10f
cselt selt 0 10f
cen0 en0 0 20f
cen1 en1 0 20f
cen2 en2 0 20f
cen3 en3 0 20f
cenb0 enb0 0 20f
cenb1 enb1 0 20f
cenb2 enb2 0 20f
cenb3 enb3 0 20f
cpdo pdo 0 20f
cpdbo pdbo 0 20f

.control
save vdd vdd#branch clk pd tune mclk ck chp chpb seli selt
* steps of at most 0.2 ns: at ff_hot, with steps of up to 0.5 ns, the counter's first
* stage toggled twice on some ck edges (the count ran 4 ahead after 31 edges from a wake),
* and with steps of up to 0.1 or 0.2 ns it counted every edge once
tran 0.05n 41.5u 0 0.2n
let vh = v(vdd)[0] / 2
let period = 62.5n
let fails = 0
* every measurement starts from a value that its check refuses: a meas that finds nothing
* keeps the value it had, so a missed measurement counts in tran_failures

* POWER-DOWN WITH CLK RUNNING: the first window and the last
let ipd_a = -1
meas tran ipd_a avg i(vdd) from=0.2u to=0.95u
let ipd_ua = -ipd_a * 1e6
* the plan's power-down budget of the whole macro, 0.5 uA, bounds the logic's share
if ipd_ua > 0.5
  let fails = fails + 1
end
if ipd_ua < 0
  let fails = fails + 1
end
let ck_a = 1e3
meas tran ck_a max v(ck) from=0.1u to=0.99u
let ck_b = 1e3
meas tran ck_b max v(ck) from=3.05u to=3.49u
let ck_c = 1e3
meas tran ck_c max v(ck) from=40.75u to=41.5u
let pd_ck_max_v = max(max(ck_a, ck_b), ck_c)
let chp_a = 1e3
meas tran chp_a max v(chp) from=0.1u to=0.99u
let chp_b = 1e3
meas tran chp_b max v(chp) from=3.05u to=3.49u
let chp_c = 1e3
meas tran chp_c max v(chp) from=40.75u to=41.5u
let pd_chp_max_v = max(max(chp_a, chp_b), chp_c)
let chpb_a = -1e3
meas tran chpb_a min v(chpb) from=0.1u to=0.99u
let chpb_b = -1e3
meas tran chpb_b min v(chpb) from=3.05u to=3.49u
let chpb_c = -1e3
meas tran chpb_c min v(chpb) from=40.75u to=41.5u
let pd_chpb_min_v = min(min(chpb_a, chpb_b), chpb_c)
let seli_a = 1e3
meas tran seli_a max v(seli) from=0.1u to=0.99u
let seli_b = 1e3
meas tran seli_b max v(seli) from=3.05u to=3.49u
let seli_c = 1e3
meas tran seli_c max v(seli) from=40.75u to=41.5u
let pd_seli_max_v = max(max(seli_a, seli_b), seli_c)
let selt_a = 1e3
meas tran selt_a max v(selt) from=0.1u to=0.99u
let selt_b = 1e3
meas tran selt_b max v(selt) from=3.05u to=3.49u
let selt_c = 1e3
meas tran selt_c max v(selt) from=40.75u to=41.5u
let pd_selt_max_v = max(max(selt_a, selt_b), selt_c)
if pd_ck_max_v > 0.1 * vh
  let fails = fails + 1
end
if pd_chp_max_v > 0.1 * vh
  let fails = fails + 1
end
if pd_chpb_min_v < 1.9 * vh
  let fails = fails + 1
end
if pd_seli_max_v > 0.1 * vh
  let fails = fails + 1
end
if pd_selt_max_v > 0.1 * vh
  let fails = fails + 1
end

* HAND-OVER: ck's rising edges from the second wake to selt's rise; none before
let t_sel1 = -1
meas tran t_sel1 when v(selt)=vh rise=1
let t_first1 = -1
meas tran t_first1 when v(ck)=vh rise=1 td=3.5u
let t_256 = -1
meas tran t_256 when v(ck)=vh rise=256 td=3.5u
let t_255 = -1
meas tran t_255 when v(ck)=vh rise=255 td=3.5u
let handover_periods = floor((t_sel1 - t_first1) / period) + 1
let handover_delay_ns = (t_sel1 - t_256) * 1e9
if handover_periods <> 256
  let fails = fails + 1
end
if t_sel1 < t_255
  let fails = fails + 1
end
* the count of 32 before the second PD reached no hand-over
let selt_early = 1e3
meas tran selt_early max v(selt) from=0.1u to=19u
if selt_early > 0.1 * vh
  let fails = fails + 1
end

* TUNE = 0 while locked: IREF
let tune0_seli = -1e3
meas tran tune0_seli find v(seli) at=21.5u
let tune0_selt = 1e3
meas tran tune0_selt find v(selt) at=21.5u
let tune0_seli_v = tune0_seli
let tune0_selt_v = tune0_selt
if tune0_seli < 1.9 * vh
  let fails = fails + 1
end
if tune0_selt > 0.1 * vh
  let fails = fails + 1
end
* back to ITUNE at once with TUNE = 1 (the lock held)
let t_sel2 = -1
meas tran t_sel2 when v(selt)=vh rise=2
let tune_on_ns = (t_sel2 - 21.62u) * 1e9
if tune_on_ns > 20
  let fails = fails + 1
end
if tune_on_ns < 0
  let fails = fails + 1
end

* FALLBACK on the missing-clock flag
let t_flag = -1
meas tran t_flag when v(mclk)=vh rise=1
let t_back = 1
meas tran t_back when v(seli)=vh rise=1 td=22.5u
let t_tfall = 1
meas tran t_tfall when v(selt)=vh fall=1 td=22.5u
let fallback_ns = (t_back - t_flag) * 1e9
let fallback_selt_ns = (t_tfall - t_flag) * 1e9
if fallback_ns > 20
  let fails = fails + 1
end
if fallback_ns < 0
  let fails = fails + 1
end

* HAND-OVER after the flag: ck's rising edges from its fall to selt's rise
let t_sel3 = -1
meas tran t_sel3 when v(selt)=vh rise=3
let t_first3 = -1
meas tran t_first3 when v(ck)=vh rise=1 td=23.81u
let t_256m = -1
meas tran t_256m when v(ck)=vh rise=256 td=23.81u
let t_255m = -1
meas tran t_255m when v(ck)=vh rise=255 td=23.81u
let handover_mclk_periods = floor((t_sel3 - t_first3) / period) + 1
if handover_mclk_periods <> 256
  let fails = fails + 1
end
if t_sel3 < t_255m
  let fails = fails + 1
end
if t_sel3 > t_256m + period
  let fails = fails + 1
end

* THE SELECTS' OVERLAP AND DEAD TIME at each change from one to the other: the rising
* one's crossing of half the supply against the falling one's (the first hand-over, TUNE
* off, TUNE on, the flag, the second hand-over). seli rises at each wake (1 and 2), falls
* at PD (1) and then at each hand-over to ITUNE (2 to 4); selt rises at each hand-over
* and falls at TUNE off, the flag and the last PD
let i1 = 1
meas tran i1 when v(seli)=vh fall=2
let i2 = -1
meas tran i2 when v(seli)=vh rise=3
let i3 = 1
meas tran i3 when v(seli)=vh fall=3
let i4 = -1
meas tran i4 when v(seli)=vh rise=4
let i5 = 1
meas tran i5 when v(seli)=vh fall=4
let u3 = 1
meas tran u3 when v(selt)=vh fall=1
let u4 = 1
meas tran u4 when v(selt)=vh fall=2
* rising minus falling: positive is dead time, negative overlap
let gaps = vector(5)
let gaps[0] = t_sel1 - i1
let gaps[1] = i2 - u3
let gaps[2] = t_sel2 - i3
let gaps[3] = i4 - u4
let gaps[4] = t_sel3 - i5
let dead_ns = vecmin(gaps) * 1e9
let overlap_ns = max(0, -vecmin(gaps)) * 1e9
if vecmin(gaps) <= 0
  let fails = fails + 1
end
* at PD selt falls alone and seli stays low
let seli_pd = 1e3
meas tran seli_pd max v(seli) from=40.69u to=41.5u
if seli_pd > 0.1 * vh
  let fails = fails + 1
end

* CHOPPER PHASE: fclk/2, on ck's rising edge, from 4 us: eight rises of ck since the
* second wake leave the phase low there, so the chopper's rise n after 4 us comes with
* ck's rise 2n - 1
let c10 = -1
meas tran c10 when v(chp)=vh rise=10 td=4u
let c20 = -1
meas tran c20 when v(chp)=vh rise=20 td=4u
let chp_period_ns = (c20 - c10) / 10 * 1e9
let k_chp = 1
meas tran k_chp when v(ck)=vh rise=19 td=4u
let ck_to_chp_ns = (c10 - k_chp) * 1e9
if abs(chp_period_ns - 125) > 0.5
  let fails = fails + 1
end
if ck_to_chp_ns < 0
  let fails = fails + 1
end
if ck_to_chp_ns > 10
  let fails = fails + 1
end

let tran_failures = fails
echo "handover_periods = $&handover_periods"
echo "handover_delay_ns = $&handover_delay_ns"
echo "handover_mclk_periods = $&handover_mclk_periods"
echo "tune_on_ns = $&tune_on_ns"
echo "fallback_ns = $&fallback_ns"
echo "fallback_selt_ns = $&fallback_selt_ns"
echo "overlap_ns = $&overlap_ns"
echo "dead_ns = $&dead_ns"
echo "chp_period_ns = $&chp_period_ns"
echo "ck_to_chp_ns = $&ck_to_chp_ns"
echo "pd_ck_max_v = $&pd_ck_max_v"
echo "pd_chp_max_v = $&pd_chp_max_v"
echo "pd_chpb_min_v = $&pd_chpb_min_v"
echo "pd_seli_max_v = $&pd_seli_max_v"
echo "pd_selt_max_v = $&pd_selt_max_v"
echo "tune0_seli_v = $&tune0_seli_v"
echo "tune0_selt_v = $&tune0_selt_v"
echo "ipd_ua = $&ipd_ua"
echo "tran_failures = $&tran_failures"
.endc
.end
