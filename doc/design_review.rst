Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and
the plan. Each finding below came with a worked failing case; all were taken into the
plan's second revision. The figures in the failing cases are the reviewers' hand
calculations, not simulations. The last column names what in this project checks the
fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Q at code 3 counted only the VF pole. Excess delay of both integrators and of the
       whole feedback path, weighted G/(1+G), gives Q3 of 5.7 at tt and 7.5 at ff_cold;
       with the symmetrical OTA's two-mirror path 11.5 at ff_cold, over the limit of 8.
     - high
     - Q budget with every delay and loss. Rz in series with C2 with Rz*C2 near the
       effective delay at code 3. Each OTA's delay at most 0.3 ns and gm*Rout at least 60.
       R2*C_VF at most 0.3 ns.
     - ``ota_int`` and ``ota_gd`` benches print the transconductance phase at 20 and
       30 MHz and gm*Rout. Row ``q_high`` in the ``ac`` bench at every corner.
   * - R2
     - gm*Rout of 30 on five OTAs lowers Q by 18 to 24 %, not 5 %, and the peak gain then
       moves by 2.3 dB across the codes, so it is not constant.
     - medium
     - Output conductance of all five OTAs counted on both nodes. gm*Rout at least 60.
       No claim of constant gain.
     - ``ac`` bench prints peak gain and Q per code. Row ``q_low`` at every corner.
   * - R3
     - Power-down shunted IREF to VSS, so the macro still sank the reference's 10 uA while
       the figure read the VDD pin alone: a 10.3 uA macro would pass a 2 uA row.
     - high
     - The IREF pin opens through a series switch in power-down. VBN and VBNU are pulled to
       VSS by their own nfets. The bench reference is a pfet_01v8 mirror, and the figure
       is I(VDD) + I(IREF).
     - ``power`` bench at ff_hot prints ``ipd_ua`` as the sum and ``ipd_iref_ua`` alone.
       Row ``wake`` covers the reopened IREF path.
   * - R4
     - The ring of a step is at the damped frequency. At Q0 = 1.64 and Q3 = 3.8 the ring
       ratio reads 4 % high, so a true 1.35 reads 1.405 and passes.
     - medium
     - The ring finder returns the natural frequency sqrt(wd^2 + alpha^2) from the ring's
       period and log decrement.
     - ``tests/test_measure.py``: damped rings at Q = 1.5 and 5, a true ratio of 1.35,
       either sign, missing and garbled input.
   * - R5
     - A hop starves the shared tail bias. Four unit tail gates at 0 V joined to VBN drop
       it by about 105 mV, cutting every integrator's tail for 10 to 30 ns. Pin skew pulses
       the 4-unit group, and overlapping EN and ENB short the bias line to VSS.
     - medium
     - Units on their own line VBNU, decoupled by at least 20 times the 4-unit group's gate
       capacitance. Break-before-make EN and ENB in the control logic.
     - ``hop`` bench prints the VBN and VBNU dips and the output glitch at each code
       change, with a skewed 1-to-2 hop in both orders.
   * - R6
     - Control nets did not close: the units had no ENB, and the bias block had only PDB
       though its pull-downs need PD. Floating gates give a singular operating point or
       tie VBN to VSS.
     - medium
     - Ports corrected: fbamp takes en0..en3 and enb0..enb3, bias takes pd and pdb, ctrl
       buffers pdo and pdbo.
     - ``ac`` bench prints the units' tail current per code from its operating points
       (9.9, 19.8, 39.5 and 79.1 uA at tt, schematic). ``hop`` bench records VBN through
       power-down and every code.
   * - R7
     - The mismatch row named no corner, so 30 samples could run at all five corners:
       150 ac runs and the 30-minute CI aim lost.
     - medium
     - The mismatch row is locked at the typical corner. The ac bench is one ngspice
       session (one sweep a code).
     - CI prints each bench's time after the whole sign-off run.

The first cut, every block as transistors, had a review of its own, and the plan for the
drawn core, the model and the logic a further one (R13 to R16). Figures are from the
schematic unless a row names the extracted core, in the runs named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R8
     - On a fresh machine the README's two commands failed: ``make signoff`` ran every post
       script with the system Python, which has no scipy, and ``make test`` found no
       pytest. Only the CI script made the virtual environment.
     - medium
     - The Makefile makes the environment from requirements.txt as a prerequisite of
       every target that runs Python or signoff, and puts it first on PATH. The CI script
       installs system packages and calls ``make test``.
     - A fresh clone run with an empty HOME through the README's two commands alone.
   * - R9
     - The specification names wide-swing cascode bias mirrors. The bias block had a
       VCM-gated replica cascode in the VBN reference and a simple pfet copy for VBNU,
       whose VSD follows VDD: the unit tail moved 3.2 % from 1.62 to 1.98 V at tt and
       8.6 % at ss_cold, where it read 0.909 of IREF at 1.62 V.
     - low
     - The VBNU copy is a wide-swing cascode mirror (cascode gates at VSS, the diode's
       gate taken at the cascode's drain), and the VBNU reference's replica cascode copies
       the gm_unit pair: the unit tail moves 0.3 % at tt and 1.6 % at ss_cold, and reads
       0.985 of IREF there. VBN keeps its VCM-gated replica, a departure from the
       specification's wording: the fixed tails are single nfet_01v8 devices whose VDS is
       VCM less the pair's VGS, and a wide-swing reference holds its own VDS apart from
       VCM. With the cascode gates held at 0.90 V, as such a bias would hold them, the
       integrator tail moved 3.4 % at tt, 5.3 % at ss_cold and 3.5 % at ff_cold; the
       replica moves it 0.1 % at each. Cascoding the tails themselves needs a second bias
       line into ota_int, ota_gd and gm_unit and about 0.25 V under each pair, where
       ss_cold leaves 0.13 V.
     - ``bias`` bench at every corner: integrator tail (two W 9 L 1 fingers) and unit tail (W 10 L 1,
       through its gate switch) under copies of their pairs, each against IREF at 1.62 and
       1.98 V (``ratio_int_1v62`` to ``unit_supply_pct``). The 0.90 V runs were development
       copies of that bench, not kept.
   * - R10
     - The power-down current, 0.60 uA at ff_hot, was read 7 to 9 us after PD rose, not
       shown settled and not broken down: a slow discharge reads high, and a leaking branch
       hides in the sum.
     - medium
     - Two windows, 30 to 45 and 45 to 60 us after PD rises; the later one is the figure.
       The breakdown comes from the power-down operating point, checked against the later
       window: at ff_hot 0.592 of 0.594 uA is the control logic, whose off L 0.15 pfets
       leak 37 nA each; the bias block's dividers, mirrors and IREF switch together take
       0.19 nA. The control logic's pfets are now L 0.18, and the figure at ff_hot is
       0.034 uA (``signoff sim signoff/shadowband.toml power --corner ff_hot``).
     - ``power`` bench at tt and ff_hot prints ``ipd_w1_ua``, ``ipd_w2_ua``,
       ``ipd_settle_pct``, ``ipd_op_ua`` and the branches ``ipd_div_ua``,
       ``ipd_mirror_ua``, ``ipd_logic_ua``, ``ipd_irefsw_ua`` and ``ipd_rest_ua``.
   * - R11
     - The worst tuning ratio lay at a crossing that no locked corner holds: ff, 1.62 V,
       85 C gave 1.520 against 1.533 at ff_hot, and HD3 at ss_cold was -58.0 dBc against
       -63.8 at tt.
     - medium
     - The crossings run, with a configuration of its own outside signoff/ and its table
       in doc/crossings.rst, on the extracted core. No block stopped working there and no
       row was missed, so no case became a new row. The worst ratio is 1.495 at ss
       transistors with low R and C at 85 C (G at code 0 is 0.221 there), ff at 1.62 V and
       85 C gives 1.522, and the worst HD3 is -57.0 dBc at ss with low R and C at -40 C.
     - ``make crossings``, its figures in doc/crossings.rst.
   * - R12
     - The block benches (ota_int, ota_gd, fbamp, bias) are configured but no row uses
       them, so the whole sign-off runs none of them, and no CI run makes the model's
       inputs at a corner.
     - medium
     - The model's command bench simulates the blocks it reads at its own corner through
       the sign-off's header and netlist: the ota_int, ota_gd and fbamp decks, and a deck
       for one MIM unit, Rz and the next stage's gate. The block benches now take their
       bias from the macro's own bias cell, as the macro does.
     - Row ``model`` at every locked corner. The bias bench still runs in no row; the
       model reads the bias only through the tails of the blocks it simulates.
   * - R13
     - The model's capacitors taken from w and l at the typical density read f0 11 %
       high at cap high and 10.7 % low at cap low, so row ``model`` would fail at four of
       five corners and the capacitor share would print 0.
     - high
     - The model bench measures one MIM unit under the corner's models, counts the units
       on each plate in the extracted netlist, and takes only the wiring from the
       netlist.
     - Row ``model``: worst f0 error 0.62 % (ss_cold) to 1.49 % (ff_cold). The model test
       in which a MIM density 11.5 % high or low moves f0 by the square root of the
       moved capacitances (tests/test_model.py).
   * - R14
     - The R2 fault is caught by row ``ratio``, but that row alone is simulated, so the
       model never runs on the patched copy; a second entry against row ``model`` would
       be no catch, since the model reads the same patched R2.
     - medium
     - A second fault entry on the same patch runs the model's own budget test, ``make
       model-check``, which fails when the model's G at code 0 leaves the plan's 0.23 to
       0.40 at any locked corner.
     - Both fault entries, ``r2_decade_low`` and ``r2_decade_low_model``, pass in the
       whole sign-off run. On the patched copy the test reads G at code 0 near 0.031.
   * - R15
     - The break-before-make interlock written as the transistors make it
       (en = ~(xb | enb), enb = ~(x | en)) is four combinational loops: the stock flow's
       synthesis stops, and the slack and route rows cannot run. Dropping it instead
       makes an overlap check at zero delay trivially true.
     - medium
     - The RTL holds the decoder and power-down and states the interlock as
       transistor-only; the hop bench measures each hop's EN and ENB overlap on the
       transistor ctrl.
     - rtl/ctrl.sv's note on the interlock. The hop bench prints ``hopN_enK_overlap_ns``
       and ``hopN_enK_dead_ns`` for every pair that switches at the wake and at each hop:
       in the whole sign-off run every overlap is 0 at every locked corner, and each
       single switch has 0.08 ns (ff_cold) to 0.22 ns (ss_cold) of dead time. Rows
       ``logic`` and ``logic_reset`` hold the RTL's decoder and power-down; rows
       ``setup_slack``, ``hold_slack`` and ``route`` are met by the flow bench (5.87 ns,
       0.40 ns, 0), whose routed netlist also passes the same Icarus benches.
   * - R16
     - Dropping the core's wire loads once it is drawn would drop the estimated routes
       between blocks (VOUT, v2, vcm, vbn), which lie outside the core, and every
       extracted f0 would read about 0.85 % high.
     - low
     - The loads between blocks stay in the macro, re-estimated from the drawn core's
       port positions (its v1 bus along the top edge, v2, vcm and vbn along the bottom,
       114 um long): VOUT 20 fF, v2 8 fF, vcm 25 fF, vbn 15 fF. The extraction adds only
       the wiring inside the core.
     - The README's results table, schematic and extracted columns side by side.

The plan's measurements of the built specification (R22 to R25) and its plan beyond the
specification (R17 to R21) had a review each. R17 and R18 were closed when the
feedback amplifier, the summer, the damping OTA and the bias block were drawn (sign-off
run of c19678a); R24 stays open until the macro is drawn whole (the plan's section 12).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R17
     - Once fbamp is drawn every row simulates its extraction, built from the clean
       layout script; the faults ``enable_neighbour`` and ``r2_decade_low`` patch only
       spice/fbamp.spice, so the simulated circuit would not change and neither fault
       would be caught.
     - high
     - A circuit fault in a drawn block patches its schematic and its layout script
       together, and its entry rebuilds with ``build = "make layout"``: enable_neighbour
       changes the units' enable table in layout/fbamp.py, r2_decade_low R2's width there,
       startup_injector the injector's gate in layout/bias.py. Each patched layout passes
       DRC and matches its patched schematic (checked with ``signoff run
       signoff/fbamp.toml --only drc,lvs,pex`` and the same for bias on copies of
       5d5774e with each patch applied). decoder_slip stays on the RTL. fbamp's own layout
       fault (a unit's tail switch on another group's enable, in the layout alone) fails
       LVS.
     - Covered: every fault entry caught in the sign-off run of c19678a, the first whole
       run with all five blocks' layout keys (shadowband 5 of 5, fbamp 1 of 1, shadow_core
       1 of 1).
   * - R18
     - The ``ac`` bench sums the unit tails' drain currents and the ``power`` bench reads
       bias and control-logic devices by name. An extraction renumbers devices, so each
       probe voids its run once that block is drawn.
     - high
     - Rows read pins, sources' currents and nets labelled in a drawn block's top cell:
       the ``ac`` bench dropped the unit tails' currents, and the power-down current by
       branch moved to benches/power_breakdown.sp, run with ``--schematic`` by ``make
       breakdown`` (doc/power_breakdown.rst, with its command and revision). The bias
       block labels xn, xu, pgu, vgu and d2 in its top cell for the bias bench.
     - Covered: the sign-off run of c19678a, every analog block extracted, has no error
       in any bench's log (22 of 22 rows measured and met).
   * - R19
     - Rb drawn beside R2 in fbamp's layout but placed in the bias block's schematic
       makes LVS fail in both blocks' configurations.
     - medium
     - Rb is a device of spice/fbamp.spice (eight res_high_po segments of w 1, l 6.66,
       R2's width and direction, drawn four each side of R2), with two ports ``rbt`` and
       ``rbb`` to the reference in the bias block;
       Rb returns to the reference's diode source (Kelvin), so the power-down switch's
       drop stays out of gm*Rb.
     - Row ``ratio`` and the ``fbamp`` bench at every corner with the reference in (G at
       code 0 0.360 to 0.373 in the model bench of the sign-off run of c19678a, fbamp and
       bias extracted); LVS matches in both blocks' configurations in the same run.
   * - R20
     - The model bench parsed the core for 15 um MIM units, an Rz of l 4 and the macro's
       estimated loads by name: resizing C1 and C2, or extracting the macro flat, stops
       row ``model`` at every corner.
     - medium
     - The model bench flattens the netlist that its ``ac`` deck simulates and reads C1's
       units on VOUT, Rz by its end on v2, C2's units behind Rz, the wiring on those nets
       and gx's copies by their gates on VF, of any size and with or without estimated
       loads; its caps deck measures two MIM sizes and two Rz lengths at the corner. Its
       ``cell`` list equals the rows' drawn cells.
     - Row ``model`` at every corner after the 15.5 um resize; tests/test_model.py reads a
       small flat netlist with no estimated load, a hierarchical one, and fails on a
       missing netlist, a missing MIM, a garbled value and gates on VF that make no whole
       cell.
   * - R21
     - A start-up circuit that sees the reference's line pulled low in power-down fights
       the pull-down throughout: even a W 0.42 L 4 injector passes about 10 uA, five times
       the 2 uA row.
     - medium
     - PD opens the start-up's sensing pull-up and holds its sensing node, and so the
       injector's gate, at VSS; the reference's own branches are held off by their
       pull-up and pull-down.
     - Row ``ipd`` at ff_hot; row ``startup`` at every locked corner (after a 50 us supply
       ramp and after a PD wake), run at the crossings too; the fault ``startup_injector``
       (the injector's gate tied off) is caught by row ``startup``.
   * - R22
     - Supply rejection: 1 V ac on VDD reaches VOUT at -6.1 dB at 1 MHz and near f0 above
       the signal's own gain. No row names it, and the datasheet was silent.
     - medium
     - Printed in the datasheet from a recorded run, with its cause; the fully
       differential variant is the remedy (plan, section 13).
     - ``make characterise``: supply to VOUT at 1 MHz and at each code's centre, every
       locked corner (doc/characterisation.rst).
   * - R23
     - Large-signal figures were not printed: HD2 at code 3 reaches -40.1 dBc at ss_cold
       at 50 mVpp, and at code 0 HD3 reaches -40 dBc near 300 mVpp. The loop factor of
       1.1 raises VF's swing at code 3.
     - low
     - HD3 and HD2 at every code at 50 mVpp, and HD3 and gain against input amplitude at
       code 0, printed.
     - ``make characterise`` (doc/characterisation.rst).
   * - R24
     - ctrl has two views: the macro simulates the transistor ctrl, the flow hardens the
       RTL, and the transistor ctrl never meets the logic bench's vectors.
     - low
     - Open. One view, drawn as the block the macro simulates (plan, section 12).
     - LVS of the drawn ctrl against the netlist the macro simulates, once drawn.
   * - R25
     - The logic pins' thresholds were not characterised; every bench drives them rail to
       rail.
     - low
     - VIL and VIH of PD, CODE0 and CODE1 at every locked corner.
     - ``make characterise`` (doc/characterisation.rst).
   * - R26
     - The ratio over the 30 mismatch samples at tt: mean - 3 sigma 1.99, set by the unit
       reference's threshold mismatch over its resistor voltage.
     - medium
     - Two xg1 against 32 xg2 (K = 16), Rb 13.1 kOhm as four segments; bias's and fbamp's
       layout scripts follow. Three recorded attempts (doc/failures.rst); 2.048 at best
       against 2.05, so the project's row ``ratio_tail`` stays in signoff/pending.
     - Row ``ratio_tail`` (ac bench, 30 samples, mean less three sigma), printed every run.
   * - R27
     - A switched-capacitor constant-gm reference would spread f0 about 12 % in TUNE = 1.
     - high
     - tune: a chopped replica of ota_int held at K*fclk*Cs (spice/tune.spice).
     - Row ``f0_tune`` at every locked corner (12.27 to 12.57 MHz in the sign-off run of
       55c6e2e); the 30 samples of TUNE = 1: ``make tuned`` at c9ad3e5 (doc/tuned.rst),
       sigma 0.61 MHz against 0.37 MHz untuned.
   * - R28
     - A reference in another model bin would not track the pair over corners.
     - high
     - The replica is ota_int itself, on its own line VBNT, ITUNE copied by like devices.
     - Rows ``f0_tune`` and ``gm_tune`` (tune's block bench, every corner).
   * - R29
     - The clock reaches VOUT through the VBN diode.
     - medium
     - A 0.48 MHz low-pass from the servo to its source; VBNT decoupled.
     - Row ``clock_vout`` (bench clockvout, tt, every code): 15.1 uV at worst in the sign-off
       run of 55c6e2e; not run over the mismatch samples.
   * - R30
     - The +-3 % corner budget summed by root-sum-square; C1 holds about a third that is not
       MIM.
     - medium
     - Cs is 82 % MIM and 18 % other (an lvt gate and the switches' junctions), its strays
       bounded in fF (spice/tune.spice).
     - Row ``f0_tune`` at every locked corner.
   * - R31
     - A mode change or a stopped clock hands VBN to a stalled loop.
     - medium
     - The loop runs whenever PD = 0; ctrl's lock counter (256 periods) hands over, tune's
       missing-clock flag falls back to IREF.
     - Rows ``vbn_modes``, ``fallback`` and ``mode_changes`` (bench modes, tt).
   * - R32
     - A running CLK in power-down, fclk away from 16 MHz, and the ring finder at code 0.
     - low
     - CLK gated by PD at ctrl's input; tuned figures from .ac with the loop held.
     - Row ``ipd_tune`` (power_pd_tune at ff_hot, CLK running); f0 against fclk: ``make tuned``
       at c9ad3e5 (doc/tuned.rst).
   * - R33
     - f0 at code 0 in TUNE = 1 over the 30 samples at tt: sigma 4.9 % against 3.1 % untuned;
       one replica's gain error enters at full weight, chopping removes only its offset.
     - high
     - The tuned deck reads f0 at code 0 on ITUNE and, in the same run, on IREF;
       ``make loop-share`` tabulates the loop's groups (doc/loop_share.rst); the loop closed
       on VBN (R39) and the servo's pair and mirror at four times their area. Three
       averaged replicas were tried and not kept (doc/failures.rst, "Attempts on the loop's
       share").
     - ``make tuned`` (doc/tuned.rst): at dc177a5: tuned 4.05 % against untuned 4.08 % on the
       same draws, the loop's share 4.71 % (pending ``tuned_spread``: its 1.5 % is out of reach
       while the ratio carries the test set's mirror and VBN's diode); row ``gm_tune_spread``
       (tune_gm, 30 samples at tt), pending at 8.12 % (the sign-off run of 498954d) against the
       table's 6.3 %.
   * - R34
     - f0 at code 0 in TUNE = 1 at the crossings -4.7/+4.1 %: Cs, 82 % MIM, follows the
       cap corner while C1's fixed load does not, and the res corner moves L0 and K as Cs
       sees it the same way as the cap corner moves Cs.
     - high
     - Cs two thirds MIM and a third lvt gate (MIM 11.76 um a plate, gate w 4.22 l 4), so that it follows the cap corner less than sqrt(C1*C2) and the cap corner takes back the res corner's terms; the terms of the budget beside Cs in spice/tune.spice, each from a run.
     - ``make crossings`` (doc/crossings.rst): f0 at code 0 in TUNE = 1 at every crossing,
       12.08 to 12.70 MHz over the crossings and 12.22 to 12.66 MHz over the locked corners (-2.6/+2.4 %), the tuned deck's stage of ``make crossings`` at 68d1917 (doc/crossings.rst's budget is of b8e1fe6).
   * - R35
     - At ss_hot with CLK at 17.6 MHz the loop still creeps at 13 us.
     - medium
     - fclk a parameter of tune's bench, the tuned deck and the lock table; tune's bench
       prints the slaves' stand-in's tail and pair VDS margins.
     - Rows ``gm_tune_ends``, ``lock_tune_ends`` and ``lock_final_tune_ends`` (tune's bench at
       14.4 and 17.6 MHz, every corner): the lock at ss_hot, 17.6 MHz, stays pending at
       13.7 us, the tails' VDS margin there 15 mV (doc/failures.rst, "Lock at the top of
       the clock's range at ss_hot"); f0 at code 0 at both ends at every locked corner within
       -2.3/+2.5 % of 12.4 MHz * fclk/16 MHz: ``make tuned`` at dc177a5 (doc/tuned.rst).
   * - R38
     - The model in TUNE = 1 is 2.3 to 8.1 % from the transistors.
     - low
     - The model takes the locked gm from tune's bench at the corner.
     - Row ``model_tune`` (model bench with tune, every corner): 0.85 % (tt) to 1.32 %
       (ff_hot) in ``make tuned`` at dc177a5.
   * - R39
     - ITUNE replaces only IREF at VBN's diode, so VBN's diode and the ITUNE copy stay out
       of the loop.
     - high
     - Once handed over, the replica's tails move from VBNT to VBN (break-before-make on the
       selects); VBNT keeps the loop locked while TUNE = 0.
     - doc/loop_share.rst: VBN's diode and the ITUNE copy move the slaves' gm by 0.02 and
       -0.03 % for one sigma; rows ``vbn_modes``, ``mode_changes`` and ``clock_vout`` with the
       kicks now on VBN (bench modes and clockvout, tt).
   * - R40
     - The lock was read as VBNT within 1 % (about 10 % of ITUNE); tune's bench wrote 16 MHz
       into its target.
     - high
     - The lock read as ITUNE within 1 % of its final value, the final value five time
       constants later (a 24 us record); fclk a parameter of the target K*fclk*Cs.
     - Rows ``lock_tune`` and ``lock_final_tune`` at 16 MHz and their ``_ends`` at 14.4 and
       17.6 MHz (tune's bench, every corner).
   * - R42
     - A larger dV or K against the servo's offset breaks the corner budget.
     - medium
     - dV and K kept (9.3 mV, K = 8); the servo's offset cut by area instead.
     - Row ``f0_tune`` at every locked corner; ``make crossings``.
