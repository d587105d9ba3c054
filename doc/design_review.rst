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
