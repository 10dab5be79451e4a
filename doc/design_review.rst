==========================
SelfCoupled PA plan review
==========================

1. Findings
===========

The plan was reviewed before design work by reading and hand calculation,
and every finding below was fixed in the plan before the first circuit. The
table gives each failing case, its severity, the fix and the run or test that
now covers it. The last row is a case from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pair was mapped onto the class-E equations as if the drain saw
       L1 + M. With ``vddpa`` at AC ground the drain sees L1 alone, so that
       sizing gave q = 1.9 and no zero-voltage switching.
     - high
     - L1 alone is the feed inductance. The pair is an autotransformer with
       n = 1 + M/L1 (kept near 1.3) followed by its leakage, and the network
       is tuned with the drain-impedance AC bench and the transient.
     - ``load_z`` bench, ``zvs_voltage`` and ``zvs_slope`` rows
   * - 2
     - Losses were booked as extra supply power, so the planned load
       resistance drew too little supply power for 9 dBm at tt.
     - high
     - The load resistance is chosen with the switch and feed-winding losses
       included, and the feed winding takes Q = 13.
     - ``pout_typical`` and ``drain_efficiency`` rows
   * - 3
     - The switch-loss budget of 12% is below what R_on times C_oss allows
       (15 to 25% of the supply power at any load resistance).
     - medium
     - Switch loss budget 20%, switch width set by its output capacitance,
       and larger gate and driver budgets.
     - ``pa`` figures ``de_pct``, ``ptotal_mw`` and ``pae_pct``
   * - 4
     - Releasing pd turned the switch fully on for several nanoseconds, and
       the first turn-off could swing the drain past its 10.5 V rating. The
       peak was taken over the settled window only.
     - high
     - The buffer input is held low in power-down, so the duty ramps up from
       zero when pd falls. ``pa`` starts in power-down and takes the drain
       peak from release to the end of the run.
     - ``vds_peak`` row, ``pa`` run
   * - 5
     - With only a header cut, the feedback resistor tied input to output in
       power-down and the chain idled at its trip points (about 0.8 mA).
     - medium
     - Header and footer cut by pd, feedback switch opened, input held low and
       output parked high.
     - ``pa_off`` bench and its power-down current row, ``buffer_start``
   * - 6
     - Sampling the drain where the gate crosses VDD/2 measures the
       gate-drain kick, so a tuned network would read 0.22 of VDD.
     - medium
     - Drain voltage and slope are taken where the gate rises through 10% of
       VDD.
     - measurement tests, ``zvs_voltage`` and ``zvs_slope`` rows
   * - 7
     - The carrier amplitude was doubled (1.26 V is +6 dBm available).
     - medium
     - 0.632 V open-circuit behind 50 ohm for 0 dBm, and the buffer is checked
       from -10 dBm to +3 dBm.
     - ``pa`` source, ``buffer_levels`` bench
   * - 8
     - The trap capacitor moves by -13% to +14% over the capacitor corners,
       so a trap that just meets the stretch goal at tt misses -25 dBc at the
       corners.
     - medium
     - Second harmonic budgeted at -38 dBc at tt and -27 dBc at every corner.
     - ``h2`` row at every corner
   * - 9
     - ff with high passives, the likeliest worst case for the drain peak and
       switching, was missing from the hand crossings.
     - low
     - Crossing added to those run by hand before the corners close.
     - ``make crossings`` and ``doc/crossings.md``, misses listed in
       ``signoff/pending``
   * - 10
     - A slow drift could pass the steady-state test.
     - low
     - Three windows of ten cycles, the last two within 0.01 dB, or the run
       is refused.
     - measurement tests (decaying envelope refused)
   * - 11
     - Enabled with no carrier, the buffer idles at its trip point and the
       following inversions can leave the switch on, so the supply drives the
       switch through L1. Every bench ran the carrier from before release to
       after power-down.
     - high
     - An offset resistor in the buffer's feedback path lifts its idle output
       above the driver's trip point, where the switch gate rises through
       VDD/2, by 90 mV or more at every corner, about 31 mismatch sigmas, so
       the idle switch gate is low. ``pa_gated`` enables
       the PA with no carrier before and after a burst.
     - ``pa_gated`` bench with the ``idle_power`` and ``gated_vds_peak``
       rows, ``buffer_idle_margin`` and ``buffer_idle_margin_spread`` rows

2. Findings on the first circuit
================================

The first circuit was reviewed as it landed, with its netlists, benches and
waveforms read and the ``pa`` bench rerun at several corners and crossings.
Each finding below has the run or row that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The supplies were ideal. With 1 nH and 0.2 ohm on each rail and no
       decoupling, ``vdd`` at the IP swung from 1.45 to 2.02 V at tt and the
       drain at switch-on rose to 0.24 of VDD.
     - high
     - The whole-IP and buffer benches feed both rails through one package
       file. The core carries a short-channel and a damped long-channel MOS
       bank on ``vdd`` and 60 pF of MIM on ``vddpa``, and the buffer takes its
       own rail through an RC filter.
     - ``pa`` figures ``vdd_ripple_mv`` and ``vdd_peak_v`` with the
       ``vdd_ripple`` and ``rail_peak`` rows, ``pa_gated``, ``pa_off``
   * - 13
     - The winding resistances were fixed over corners, although metal 5 is
       1.40 times its typical resistance at ss_hot.
     - high
     - Every winding's series resistance is the kit's
       ``sky130_fd_pr__res_generic_m5``, 10 um wide and sized for Q 13 or 10
       at 27 C, and the network is retuned with it.
     - ``drain_efficiency`` and ``pout`` rows at ss_hot, ``pa`` loss split
   * - 14
     - The switch duty was set by the last stage's pfet against its nfet, and
       at sf_cold the drain stood at 1.12 of VDD at switch-on.
     - high
     - The duty is set by a delay. d2 is a NAND of d1's output and a copy
       delayed through two inverters, and the last stage is balanced. sf_cold
       is a sign-off corner, and sf and fs at both supply and temperature
       extremes are crossings.
     - ``soft_switching`` row at sf_cold, ``doc/crossings.md``
   * - 15
     - Switch loss and driver power were over budget (31% of the ``vddpa``
       power in the switch at tt, a 150 ps gate rise, 19 mW in the buffer and
       driver).
     - medium
     - The balanced last stage rises in about 60 ps. ``pa`` prints the loss
       split and the gate rise, so that the budget is measured on every run.
     - ``pa`` figures ``loss_*_pct`` and ``gate_rise_ps``, ``pae`` stretch
       row
   * - 16
     - The buffer benches loaded the buffer with a hand copy of the last stage
       and a MIM in place of the switch gate, on ideal rails.
     - medium
     - ``buffer_loop``, ``buffer_start`` and ``buffer_levels`` drive the real
       core with its load network on the package model, so that they see the
       extracted core.
     - buffer rows at every corner, on the extracted core
   * - 17
     - The planned model read typical passive values and switched a fixed
       on-resistance.
     - high
     - The model is to take every passive at the corner from the simulator
       and be driven by the corner's gate waveform. It is not built yet.
     - comes with the model, ``model_pout`` row (pending)
   * - 18
     - The series branch filters nothing at the carrier, so only the
       L-section filters the harmonics (H3 at the load about -18 dBc).
     - low
     - No row in the specification. The datasheet gives H2 and H3 at the load
       and the filtering that the chip must add.
     - ``pa`` figure ``h3_dbc``, datasheet section 3, and the model's
       harmonics when it comes


3. Findings on the drawn core, the model and the datasheet
==========================================================

The first revision was reviewed as it landed, from a fresh clone's CI run
and its steady-state drain and gate read sample by sample, followed by two
rounds of trial runs of the operating point and a reading of the revised plan
by hand calculation. The second revision carries the fixes below. Its
figures are from ``pa`` and ``load_z`` with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The drain efficiency at ss_hot was 28.1% with the core extracted. The
       switch took 39.5% of the ``vddpa`` power there, turning off at about
       70 mA, and the duty shortened to 40.3% at ss_hot against 43.9% at tt.
     - high
     - Second revision: 60 fingers with the branch and the fill fitted
       together, a 2f0 tank in the series branch, and a shorter narrowing
       delay in the driver, so that the duty holds between 45.3% and 48.0%
       over the corners. The drain efficiency at ss_hot is 36.1%.
     - ``drain_efficiency`` row; ``pa`` figures ``loss_switch_pct`` and
       ``duty_pct``
   * - 20
     - A series branch with no reactance loaded the drain at the harmonics,
       and the drain never switched at zero voltage (0.50 to 1.04 of VDD at
       tt in 13 trials).
     - high
     - A 2f0 tank between L2 and Cs, with its MIM drawn in the core, and an
       inductive branch. A tank resonant at 4.8 GHz lost zero-voltage
       switching at tt, so it resonates at 4.6 GHz, where the drain at 2f0 is
       still within 20% of C_sh and L1 alone.
     - ``zvs_voltage``, ``zvs_slope`` and ``soft_switching`` rows, project
       row ``drain_open_2f0``
   * - 21
     - The description's 300 ohm gives 6.03 dBm at tt with windings of Q 13
       and 10.
     - medium
     - The branch is about 139 ohm with the core extracted, and the output
       power is 10.47 dBm at tt and 7.08 dBm at ss_hot.
     - ``pout_typical`` and ``pout`` rows
   * - 22
     - The extracted stripes add about 1.2 fF a finger, so a finger count
       from the schematic overfills the shunt capacitance and loses
       zero-voltage switching.
     - high
     - ``scpa/design.py`` sizes the fill from 5.6 fF a finger and the winding
       capacitance. The core is then fitted on the extraction, where
       ``load_z`` reads 405 fF of shunt capacitance.
     - ``zvs_voltage`` row with the core extracted, ``tests/test_design.py``
   * - 23
     - A ``vdd`` budget of 12 mW cannot close with the gate charge of the
       switch and the idle chain.
     - medium
     - The aim was 20 mW with a last stage sized by the gate charge. That
       stage cost 0.3 dB and the zero-voltage switching margin at ss_hot, so
       the first revision's stage is kept. ``vdd`` draws about 24 mW at tt,
       over the aim, and PAE is 22.9% against the aim of 26%. Both are
       stated in the datasheet.
     - ``pa`` figures ``pae_pct`` and ``ptotal_mw``, ``supply_power`` row
   * - 24
     - Opening the drain at 3f0 would lift the drain peak toward the 4.0·VDD
       row at ff_cold once the gated carrier is added.
     - medium
     - The inductive branch sits near series resonance at 3f0, so 3f0 stays
       low (25 ohm at the drain). The duty is checked at ff_cold, where it is
       46.5%.
     - ``vds_peak`` and ``gated_vds_peak`` rows at ff_cold
   * - 25
     - ``load_z`` read C_sh in parallel with L1 and the branch, so the branch
       itself was not seen.
     - medium
     - ``load_z`` takes the branch out of the drain reading with a second
       core and a second load beside the network, and prints it at f0, 2f0
       and 3f0.
     - ``load_z`` figures ``branch_*``, ``csh_ff`` and ``l1_nh``


4. Findings on the second revision
==================================

The second revision was reviewed as it landed, from a fresh clone's CI run,
copies of its decks with 0 V sources on each block's supply and inside the
extracted core, the straps of the drawn core measured in its GDS against the
kit's current limits, and trial runs with a ground lead. The third revision
carries the fixes below for the findings on the main command, the current
exits, the ground, the drain's excursion below ground, the switch's
turn-on, the bound on PAE and the last stage's stress. Its figures are
from ``signoff run signoff/scpa.toml`` with the core extracted and the ground
lead in place.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - ``make pa`` failed on a fresh clone, because no GDS of the core
       existed, ``tee`` hid signoff's exit status and the plot step ended in
       a traceback. CI ran only ``make test``, so it never saw this.
     - high
     - ``make pa`` builds the layout first and exits with signoff's status
       before the plot. ``.ci/run`` runs it before the test command.
       ``make layout-png`` finds a Python with the ``klayout`` module.
     - ``.ci/run`` on a fresh clone, ``make layout-png``
   * - 27
     - The switch's source exit carried 18.0 mA average and 29.5 mA RMS at
       ff_cold on 1.6 um of metal2, 4.0 and 3.0 times the kit's limits, and
       the drain pad, its strap and the last stage's output drops were 1.2
       to 1.7 times over.
     - high
     - The source leaves at both ends of the fingers, and every exit from
       the fingers to a port is widened with via arrays to match. The port
       currents are printed, and the split over the straps is a hand
       calculation in the datasheet's exit table.
     - ``pa`` figures ``*_avg_ma`` and ``*_rms_ma``, project rows
       ``drain_exit_*``, ``vss_exit_*`` and ``vdd_exit_*`` at every corner
   * - 28
     - The switch turned on after the drain's valley. A thick-oxide gate at
       1.8 V conducts above about 1 V, and the drain rose to 0.44·VDD at tt
       and 0.77·VDD at ss_hot while the gate rose from 10% to 90% of VDD,
       which cost 0.90 mW in the channel at tt.
     - medium
     - ``pa`` prints ``turn_on_peak_ratio``. A faster gate through the last
       stage and the taper gained only a few picoseconds within the
       switching rows, so the network was retuned (L1, tank, trap and Lm)
       to keep the drain falling as the gate rises. The figure is 0.277·VDD at tt and 0.611·VDD at ss_hot, and the
       ``model`` bench splits the channel loss into turn-on (0.59 mW at tt),
       conduction and turn-off.
     - ``pa`` figure ``turn_on_peak_ratio`` at every corner in
       ``signoff run signoff/scpa.toml``, ``zvs_voltage``, ``zvs_slope``,
       ``soft_switching``, the turn-on tests of ``tests/test_measure.py``, the
       loss-split tests of ``tests/test_model.py``
   * - 29
     - The PAE stretch row is out of reach in this architecture, because the
       switch gate's charge alone takes about 10 mW from ``vdd``.
     - medium
     - The datasheet gives the bound with its arithmetic from the run of its
       section 2. The gate charge is 2.45 pC a cycle (10.6 mW), and with no
       turn-on or turn-off loss and ``vdd`` spent on that charge alone PAE
       would be 33.8% at tt against 23.2% as built. The stretch row stays
       printed as unmet.
     - ``pa`` figures ``pae_pct``, ``vdd_mw`` and ``vddpa_mw``, ``model``
       figures ``gate_charge_pc``, ``gate_drive_mw`` and the channel loss
       split, datasheet section 5.6
   * - 30
     - ``vss`` was ideal in every bench. A ground lead moves the drain at
       switch-on (0.094·VDD at tt with 0.3 nH in a trial) and could restart
       the switch after a burst through the buffer's input.
     - high
     - ``vss`` returns to the board through 0.1 nH and 0.05 ohm in every
       whole-IP bench, and device voltages are read against it. ``pa_gated``
       with the lead gave 7.15 mW at ff_cold and 9.16 mW at 1.98 V and 85 C
       with no restart, so the buffer keeps its ground. The model takes
       ``vss`` as a node with the lead.
     - ``pa``, ``pa_gated``, ``pa_off``, ``buffer_loop`` and ``load_z`` on
       the lead, ``model_pout``, ``make ground-lead``, the ``vss`` offset
       tests of ``tests/test_measure.py``
   * - 31
     - The last stage's 1.8 V devices see more than 1.95 V at ff_cold, where
       the supply itself is 1.98 V.
     - medium
     - Three new attempts on each of ``last_stage_overstress`` and
       ``rail_peak`` were run and recorded (gate capacitors, a damped bank, a
       bleeder, a soft stop). None met its row, and the design keeps its
       stage and banks. The rows stay in ``signoff/pending`` at 2.091 V and
       2.023 V, and the datasheet states the exposure at the 1.98 V end of the
       supply range.
     - ``last_stage_overstress`` and ``rail_peak`` (pending)
   * - 32
     - The drain swings to -0.77 V at ff_cold beside the 1.8 V last stage,
       so its junction injects into the substrate next to the stage's
       n-well.
     - medium
     - An n-well guard ring tied to ``vdd`` surrounds the switch's own p-tap
       ring. ``pa`` prints the drain's minimum, and the datasheet states it.
     - DRC and LVS in ``signoff/scpa_core.toml``, ``pa`` figure
       ``vds_min_v``
   * - 34
     - The datasheet showed the first revision's core, ``make layout-png``
       failed with ``PYTHON_EXE`` unset, the driver's slope comment was
       stale, and the third harmonic was set against a -30 dBm spurious
       level although it falls in a restricted band for most channels.
     - low
     - The picture is regenerated from the committed script, the comments
       are mended, and the harmonics are stated against the restricted-band
       limit of about -41 dBm EIRP with the rejection that the chip must
       add.
     - datasheet sections 5.3 and 8, ``make layout-png``
   * - 35
     - With ``pd`` high during a supply ramp, the last stage drove the
       switch gate to ``vdd`` past the clamp.
     - high
     - A ``pd`` header on the last stage, a wider clamp and a gate
       pull-down.
     - ``powerup_gate_off`` (``pa_powerup``)
   * - 36
     - With ``pd`` from a 500 ohm driver, the switch kept switching after a
       burst at ff, 1.98 V, 85 °C.
     - high
     - Part of the ``vddpa`` bank returns through 7.5 ohm, and the
       long-channel ``vdd`` bank gained a row.
     - ``idle_power`` (``pa_gated``) at the crossings
   * - 37
     - The datasheet read as if only the last stage exceeded 1.95 V, and
       omitted the pd release edge and the power-down current at 85 °C.
     - low
     - Sections 5.1, 5.2, 5.5 and 9 state each limit.
     - datasheet only, no row
