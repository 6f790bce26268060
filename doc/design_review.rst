Design review
=============

The CDBA runs from a 1.2 V rail. Its current differencing unit is folded, so
each signal mirror is an nfet pair with both drains at AGND and no pfet sits in
the signal path. Each input is a flipped voltage follower (FVF) whose loop is
gain-enhanced, so that little of the input current is lost through the
follower. The followers and the other gates at mid-rail sit in an isolated
p-well with a forward body bias to keep VREF below VDD. The buffer is a
two-stage follower built on the differential FVF of the CDBA dissertation,
section 3.2. The ``cdba_biased`` block lays out the CDBA and its bias generator
as one cell, so the CDBA is held to its rows with the real, corner-correlated
bias. The tables below follow each finding of the plan's review, with the fix
and the test or run that carries it.

Status
------

We have built the project skeleton, the compiler's primitives and tiler, the
gm/ID tables, and the differencing unit as a sized schematic:

- ``cdu_sinks`` and ``cdu_sources``, first-cut arrays that pass DRC, LVS and
  extraction in signoff
- the differencing unit with boosted FVF inputs (``designs/cdu/cdu.spice``),
  chosen by the study in ``doc/cdu_study.md``, sized at every corner by
  ``hunt size cdu`` and held against its own ngspice benches in
  ``tests/test_cdu_predictions.py``
- the class-AB buffer, sized at every corner by ``hunt size buffer``
- the bias generator, sized at every corner with its mismatch predicted by
  ``hunt size biasgen``, laid out by ``hunt layout biasgen`` from its size
  file, and signed off by ``signoff run signoff/biasgen.toml`` on the
  extracted netlist (designs/biasgen/design.md)

The unit misses some of its targets at some corners (the copies' saturation
at ±25 uA at ss_hot, VREF and the replica source's saturation at fs_cold, and
the loop's phase margin with 5 pF at the inputs); each stands in
``signoff/pending`` as a ``hunt:size:cdu`` row. No
row of the CDBA's locked limits has a bench yet, so the last column names the part
and the row or test that will hold each finding once it exists. Row names are those of the
locked limits for ``cdba``, ``biasgen`` and ``cdba_biased``.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - O1
     - A p path folded back through a pfet diode mirror (MPd to MPo) leaves no
       room for a cascode at sf_cold, where VSG(MPd) exceeds vdd/2. alpha_p
       stayed between 0.83 and 0.96 for any size that kept bw_p at 20 MHz.
     - blocker
     - Folded differencing unit. MCp sinks IB1 + Ip from the n node, the n
       follower runs at 2 IB1, MCn sinks IB1 + In − Ip from Z, and MZ puts IB1
       into Z. Each signal mirror then has both drains at AGND.
     - The sizer checks at every corner that the drains of each matched pair
       sit within 20 mV, and ``test_alpha_within_0p005`` in
       ``tests/test_cdu_predictions.py`` holds its alpha_p and alpha_n
       against the unit's ``cdu_current`` bench with real pfet sources at
       seven corners and at 7 and 14 uA. Rows alpha_p, alpha_n, alpha_p_mc
       and alpha_n_mc, pending until the whole CDBA has its benches.
   * - O2
     - With a pull-down copied from M2 and a pull-up copied from M3, both
       output currents rise as W moves above Z. The buffer loop is positive,
       and at tt W latched at -0.52 V.
     - blocker (if built)
     - Two-stage DFVF follower. Z drives M3, W drives M1, the high-impedance
       drain of M3 drives the pfet pull-up, and no copy of M2 drives W. Note
       that this pull-down is still class A (see C2).
     - ``test_w_follows_z_within_5_mv`` (``tests/test_buffer_predictions.py``)
       on the buffer's operating-point bench at seven corners (1.3 mV at most),
       and ``test_refuses_a_copy_of_m2_on_w_as_a_positive_loop``, in which the
       sizer refuses a topology with M2 copied onto W. The loop-gain bench with
       three loads gives at least 46.7 degrees at every corner. Rows beta and
       rout_w wait for the whole CDBA's benches.
   * - O3
     - Equation 6 of the CDBA dissertation, section 4.2.1, has no
       single-CDBA network with the output at W or Z, so a bench built that
       way cannot give the filter.
     - major
     - The ``allpass`` bench uses R1 from the input to N, C1 from the input to
       Z, R3 from Z to AGND, R2 from the input to X and C2 from W to X, with P
       unused and the output at X. Node analysis gives equation 6.
     - The ``allpass`` bench, not built yet. Its ideal CDBA model must give
       1.061 MHz within 0.5% and 0 dB within 0.05 dB before the transistor run
       counts. Rows allpass_f0 and allpass_gain.
   * - O4
     - Fed by its own generator, the CDBA follows IBIAS, which reaches
       12.3 uA at ff_hot with low resistors and 14 uA at its limit. The supply
       current then grows to 300 to 343 uA. At 7.8 uA (ss_cold) IB1 falls to
       31 uA, and nothing looked at Rin or bandwidth there.
     - major
     - A third block, ``cdba_biased``, holds the CDBA's binding rows at each
       corner with the real bias and the pair's supply current at most
       340 uA. The sizer also reports each CDBA row at 7 and 14 uA. Holding
       each row at 7 and 14 uA at all corners was dropped, because it pairs
       bias and corner in ways the generator does not.
     - The ``cdba_biased`` rows, pending until that block is built. The
       differencing unit's sizer reports every figure at 7 and 14 uA at tt,
       ss_cold and ff_hot (``test_every_corner_at_10ua_and_the_bias_range_at_three``
       in ``tests/test_cdu_sizer.py``); the buffer's part is not built yet.
   * - O5
     - The replica at IB1/8 sends 5 to 6 uA into AGND against a 2 uA limit.
       MF's VSB at ff is 0.632 V, just past a table that ended at 0.63 V.
     - minor
     - Replica at IB1/20 or less. The tables sweep VSB from -0.6 to 0.9 V (from -0.4 V until the buffer needed 0.6 V of forward bias).
     - The replica runs at IB1/48 and the sizer checks IB1/20 and the AGND
       current at every corner; ``test_z_capacitance_agnd_current_and_z_offset_at_tt``
       holds the predicted AGND current against the ``cdu_op`` bench. Row
       agnd_current, pending until the whole CDBA is built. The lookup
       at VSB = 0.632 V at ff_hot for both devices
       (``test_lookup_just_past_the_followers_edge`` in
       ``tests/test_gmid_body.py``), and the ``wrong_corner_table`` fault in
       ``signoff/cdba.toml``, which signoff catches with the lookup test
       against ngspice.
   * - L1
     - With MF's bulk at VSS, VREF = V(AGND) + VGS(MF) sat 49 to 163 mV above
       VDD at six of seven corners. With a real pfet source V(P) fell up to
       111 mV below AGND, and the buffer's node Y left the rails at ss_cold,
       sf_cold and fs_cold.
     - blocker
     - MF, the replica and the other gates at mid-rail sit in an isolated
       p-well (deep n-well) with a forward body bias. The sizer checks
       VREF ≤ VDD − VSD,sat, the well junction current, and V(P) and V(N)
       against AGND at each corner.
     - The well is biased from its own copy of the A reference (about 0.18
       to 0.33 V of forward bias). The sizer checks VREF against VDD −
       VSD,sat of its source and V(P), V(N) at every corner;
       ``test_vref_over_its_limit_at_one_corner_is_refused_naming_it`` and
       ``test_input_level_within_2_mv`` cover them. The ``cdu_op`` bench
       reports the well's junction current. The follower cells in their
       isolated p-well are not laid out yet, and row vin_offset is pending.
   * - L2
     - A 100 mV tone through R1 puts 50 uA peak into N against a 40 uA bias.
       The class-A n follower clipped, and the all-pass gain at f0 was -1.3 to
       -3.0 dB at all corners.
     - blocker
     - The gain row uses a 50 mV tone (25 uA peak) with limits of -2 to
       +1 dB. The CDBA dissertation gives no amplitude, so this one is our
       choice. A 100 mV tone within ±1 dB needs a class-AB input and stays a
       goal.
     - Row allpass_gain, pending until the ``allpass`` bench runs on the
       extracted CDBA. The differencing unit's sizer checks alpha and every
       device's saturation at ±25 uA into P and into N at each corner; it
       misses at ss_hot (``hunt:size:cdu:range_*`` in the pending list). The
       Z and W swing of ±112 mV belongs to the buffer, not built yet.
   * - L3
     - The generator's output spreads from 0.78 to 1.23 of its tt value over
       the temperature and resistor corners, and the CDBA's currents spread
       with it. This is O4 reached from the generator's side.
     - major
     - Same as O4. ``cdba_biased`` feeds the CDBA from the generator's
       netlist, so the resistor and temperature corners follow the CDBA's.
     - The ``cdba_biased`` rows and the generator's iref row at seven
       corners, pending until both blocks are built.
   * - L4
     - The ff corners operate past the end of the VSB axis, so the lookups
       the sizer needs there fall outside the table. Same finding as O5.
     - major
     - Same as O5, plus a test that each operating point the sizer asks for
       lies inside the table.
     - The lookup at VSB = 0.632 V at ff_hot
       (``tests/test_gmid_body.py``). The lookup refuses every point outside
       the table (``tests/test_gmid_table.py``), and the sizer refuses an
       operating point with any device outside the table
       (``test_bad_design_files_are_refused`` with a length past the
       table).
   * - L5
     - At fs and 85 C the VSG probe printed 0.000 at 0.1 uA per um. The
       measurement had failed, because the pfet already carried more than
       1 uA at VSG = 0. The off-current is 0.17 uA per um at fs and 85 C, and
       0.08 at ff and 85 C.
     - minor
     - The probe prints fail for a failed measurement, and the table builder
       stops on one. Pfets that must be off in the start-up path are sized
       with their leakage at those corners. The fast-and-hot crossing runs at
       ff, fs and sf.
     - ``test_failed_measurement_stops_the_build_and_keeps_the_old_tables``
       in ``tests/test_gmid_build.py``, with a deck that measures nothing
       and one whose sweep names a missing source. The start-up bench at
       fs, 85 C and a 1 ms ramp in the crossing run, pending until the bias
       generator is built.
   * - B1
     - With a real pfet source at node A, part of the input current flows
       through MF instead of MS. The lost share is 1 / (1 + gm_MS x r_A), and
       with gm_MS x r_A of 18.4 alpha_n was 0.948 at tt and 0.877 at ss_hot.
       Long L on MI and MF did not cure it.
     - blocker
     - Gain-enhanced FVF, a non-inverting boost between A and the gate of MS,
       with a loop gain of at least 100 at each corner and IBIAS. The split
       error enters the sizer's alpha budget, and the loop's phase margin is
       checked (see C3).
     - The boosted FVF with a bypass capacitor, chosen in
       ``doc/cdu_study.md``. The sizer computes T by Tian's method at the
       follower's drain and checks T ≥ 100 at every corner;
       ``test_loop_gain_within_20_percent`` holds it against the
       ``cdu_loop`` bench, and ``test_split_error_from_gm_and_ro`` against a
       hand calculation. Its phase margin with 5 pF at the inputs misses
       (``hunt:size:cdu:pm_*``). Rows alpha_p and alpha_n are pending until
       the whole CDBA has its benches.
   * - B2
     - A pfet mirror pair in the signal path cannot meet the 3-sigma alpha
       budget and 20 MHz at once. 149 um² gave 3.6% at 3 sigma, and 776 um²
       gave 2.0% but a bw_p of 7 to 12 MHz.
     - blocker
     - The folded unit of O1 removes the pfet pair from the signal path. Each
       nfet mirror needs about 125 um² for 1% at 3 sigma, and the bandwidth
       is budgeted from the same sizes.
     - The sizer picks the sinks' gate area from the Pelgrom fit so that
       alpha's 3-sigma band fits at tt, and reports it at every corner
       (``test_three_sigma_of_a_mirror_from_pelgrom``). alpha's spread is
       that of the mirrors' gm ratio (R3 below), held against a Monte Carlo
       of the whole unit in ``tests/test_mismatch_spread.py``. The bandwidth
       it predicts from the same sizes is held against the ``cdu_current``
       bench (``test_bandwidth_within_20_percent``), and both meet their
       targets at every corner. Rows alpha_p_mc, alpha_n_mc, bw_p and bw_n
       are pending until the whole CDBA has its benches.
   * - B3
     - An output stage that copies M2 and M3 at equal density bounds its
       transconductance by 2 (gm/ID) Iq. Rw ≤ 270 ohm at ss_hot then needs
       82 to 105 uA of output current, and the total reaches about 334 uA.
     - major
     - The two-stage buffer of O2 drives the output gate with voltage gain
       and needs about 40 uA in its output branch. The budget is 212 uA at
       IBIAS of 10 uA and about 259 uA at the generator's ff_hot output.
     - The buffer and the whole CDBA layout, not built yet. Rows rout_w and
       supply_current in ``cdba`` and ``cdba_biased``, and the
       buffer_m3_undersized fault, which must fail rout_w.
   * - B4
     - The all-pass window of ±5% is about ±5.6 degrees. A 20 MHz pole in the
       current transfer moves the centre by -2.5%, 1 pF at Z by -2% and an Rz
       of 100 kohm by +3%, so the parasitics alone can use it up.
     - major
     - Internal targets tighter than the rows: bw_n of at least 60 MHz, Z
       capacitance of at most 0.5 pF and Rz of at least 500 kohm. The output
       is at X, where no capacitor lands on P or N.
     - Row allpass_f0 on the extracted netlist in ``cdba`` and
       ``cdba_biased``, pending until the CDBA is laid out. The
       differencing unit's sizer checks Rz and Cz at every corner, and
       ``test_input_and_z_resistance_within_15_percent`` and
       ``test_z_capacitance_agnd_current_and_z_offset_at_tt`` hold them
       against the ``cdu_impedance`` bench, and
       ``test_z_resistance_is_the_magnitude_of_the_z_impedance`` holds Rz as
       a magnitude (R2 below). Rz is at least 530 kohm at every corner.
   * - B5
     - The replica's current into AGND is 5 uA at tt and 7 uA at IBIAS of
       14 uA, over the 2 uA limit. Same finding as O5.
     - minor
     - Same as O5. The replica runs at IB1/20 or less at equal density, or
       its current is returned to VSS.
     - The sizer's replica and AGND-current checks (see O5). Row
       agnd_current in ``cdba`` and ``cdba_biased``, pending until the whole
       CDBA is built.

Second review of the plan
-------------------------

A second review of the plan found three cases that no locked row catches. It
simulated nothing. Its reasoning and figures were read from the plan alone, so
they are estimates until the parts exist. Each case binds the part that
carries it and has a project row of its own, which stands on the pending list
until that part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Failing case
     - Rule for the part
     - Test or run that covers it
   * - C1
     - The start-up rows pass when the bias generator does not start. The
       startup row measures the time until IOUT stays within 5% of the run's
       final value, so a dead generator with a constant IOUT of a few nA
       counts as settled. iref comes from a separate operating point and
       passes too. In ``cdba_biased`` an unbiased W also sits still.
     - Both start-up benches settle to the value of the conducting operating
       point, not to the run's last value. They print no figure unless the
       final IOUT is 7 to 14 uA and the CDBA's supply current is normal.
     - ``benches/biasgen_startup.cir`` prints settle_us only when the final
       IOUT lies between 7 and 14 uA. ``test_the_generator_settles_after_every_ramp``
       runs the four ramps at tt, and
       ``test_the_generator_without_its_injector_prints_no_settling`` deletes
       the start-up injector (``tests/faults/biasgen_no_startup.patch``) and
       sees no figure at ss_cold with the 1 ms ramp. At tt the core starts
       from leakage without its injector (9.98 uA, settle_us 24.68, which
       the row's 20 us still fails), so that case is a listed miss. The ``cdba_biased`` bench comes with that cell.
   * - C2
     - The buffer is class A when it sinks. The plan's pull-down is a fixed
       nfet source set by a quiescent replica, so W can sink no more than the
       quiescent current (about 40 uA at IBIAS of 10 uA, 28 uA at 7 uA).
       Falling edges slew at that current, and no locked row shows it.
     - The pull-down is driven from the signal in the correct sense (for
       example from a complementary input pair), and the replica sets only
       its quiescent current. The buffer gets a bench of its own that sinks
       several times the quiescent current.
     - The buffer's ``drive`` bench (``benches/buffer_drive.cir``) sources
       and sinks four times the quiescent current with Z at -112, 0 and
       +112 mV, held against the sizer by ``test_drive_error_within_10_mv``
       at seven corners. W stays within 34.1 mV of Z in every case. The
       w_drive row comes with the whole CDBA (pending row
       hunt:case:buffer_class_ab_sink).
   * - C3
     - The all-pass transient does not show that the boosted FVF loops are
       stable. A boost stage of about 0.2 mS into 1.4 pF after the
       high-impedance node A (about 0.3 pF) gives two low poles and about
       10 degrees of margin near 40 MHz. A 40 MHz oscillation with 30 uA in
       Iz is filtered by C1 (25 pF) to about 5 mV at Z, so all rows could
       pass on an oscillating block. The plan's review found the all-pass
       stable because no capacitor lands on P or N, which says nothing about
       these loops.
     - The extracted ``allpass`` bench also steps the current into P and
       into N. It prints no gain figure unless the ringing on V(P), V(N) and
       Iz dies out.
     - The ``allpass`` bench on the extracted CDBA and the gain-enhanced FVF,
       not built yet. Pending row hunt:case:fvf_loops_ring_down.

Review of the class-AB buffer change
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Failing case
     - Fix
     - Test or run that covers it
   * - D1
     - With a fixed forward bias the input stages have no window over the
       all-pass swing at fs_cold and ff_hot.
     - Each input stage's well is biased one VGS of a diode above its
       sources, which tracks the corner, and the follower loops are folded so
       that M2 does not stack under M1. The sizer checks every device with
       Z = W at -112, 0 and +112 mV and refuses a well over 0.6 V.
     - ``hunt size buffer``, whose tables now carry the wells' junction
       currents (``test_well_forward_bias_within_10_mv`` and
       ``test_well_junction_current_within_10_percent_or_1_na`` at seven
       corners). The window still misses at fs_cold and sf_cold at the
       swing's ends (pending rows hunt:size:buffer:saturation_M1, _M1P, _MY,
       _MYP, _MIX, _MIXP), as designs/buffer/design.md shows.
   * - D2
     - The pull-down's sense was stated two ways.
     - The pfet stage's M3P drains into B, the pull-down's gate, and rises
       with V(W) - V(Z). The sizer holds the slope of the current into W
       against V(W) at every corner, in all and through each output device.
     - ``test_every_path_into_w_falls_as_w_rises`` and
       ``test_refuses_a_copy_of_m2_on_w_as_a_positive_loop``.
   * - D3
     - The budget failed at the generator's allowed output, with the output
       current spread from 36 to 95 uA.
     - A floating class-AB pair sets the quiescent current, its nfet loop
       dominant and its pfet loop weak.
     - The sizer's quiescent spread at every corner: -40% at ss_cold, +34% at
       ff_hot (pending row hunt:size:buffer:quiescent_spread). The whole
       budget comes with the whole CDBA.
   * - D4
     - w_drive's sink failed at ff_hot with one stage on the pull-down.
     - Both output devices are driven by two stages through the floating
       pair.
     - ``test_drive_error_within_10_mv``: 15.3 mV at ff_hot when sinking.
   * - D5
     - The all-pass gate cannot see an unstable buffer.
     - The buffer's loop bench at three loads and a step bench with the
       all-pass load.
     - ``test_phase_margin_within_5_degrees`` and
       ``test_step_with_the_allpass_load_settles_without_ringing`` at seven
       corners. The all-pass bench's own gate comes later (pending row
       hunt:part:allpass_bench).

Review of the all-pass budget and the FVF loop dynamics
-------------------------------------------------------

The third review changed the plan's current budget and its order of work. The
rows below cover the findings that the bias window carries. E1 and E3 come
with the unit's rework.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Failing case
     - Fix
     - Test or run that covers it
   * - E2
     - The budget options did not close against the 340 uA of
       ``cdba_biased``. At IB1 = 3.6 IBIAS the pair reached 349.6 uA with
       the output's spread at 12.2 uA.
     - One condition: k x IOUT,min covers 25 uA and 3 uA for MS_n, and
       IOUT,max x (10 + 4.05 k) + 40 uA with the buffer's output spread stays
       within 340 uA.
     - ``hunt.sizer.window``, run by ``hunt size cdu`` on the generator's
       output at every corner, with ``tests/test_window.py`` (each end 0.1%
       inside and outside, both orders of the binding corner, refusals).
       Since F4 each end takes 3 sigma of the generator's mismatch at its own
       corner, and the high end the generator's simulated supply there in
       place of its 40 uA row. At k = 3.5 the re-sized generator gives 8.547
       uA at ss_cold less 3 sigma against a low end of 8.00 uA, and with 3
       sigma at ff_hot the pair draws 318.5 uA against 340 uA.
   * - E4
     - k was fixed only after the unit was laid out.
     - The generator's core and start-up are simulated on the schematic at
       every corner and ramp before the unit's rework, and k is written into
       the unit's design file.
     - ``hunt size biasgen`` and ``signoff run signoff/biasgen.toml`` on the
       schematic (designs/biasgen/design.md). The unit's sources still give
       k = 3 (pending row hunt:size:cdu:k) until its rework.
   * - E5
     - The generator's lowest output was placed at ss_hot.
     - The unit's targets are held at each corner at the generator's output
       at that corner.
     - ``hunt size cdu`` adds a run at every corner at the IOUT that
       ``build/size/biasgen.json`` gives there and holds alpha, the bandwidth
       and the unit's supply share at it.
       ``test_the_unit_runs_at_the_generators_output_at_every_corner``.

Review of the buffer rework, the bias window under mismatch and the order of work
----------------------------------------------------------------------------------

The fourth review found that the bias window failed under the generator's
mismatch. The rows below cover the generator's findings. F2 comes with the
buffer's study and F5 with the native device's table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Failing case
     - Fix
     - Test or run that covers it
   * - F1
     - Four times the mirror's gate area by length put M2 in triode at
       ss_cold and sf_cold, and by width put the pfets under 1 uA per um.
     - A study of the spread by device group found the mirror the largest
       share (2.5% of 2.7% at tt). The output now copies M2 on M2's own
       source, where the mirror's error arrives divided by ln K, and K went
       from 4 to 8 with the mirror shortened to L 2 to give M2 back the drop
       across R1. IOUT's sigma fell to 1.13% at tt and 1.66% at ss_cold.
       The attempts are in ``designs/biasgen/design.md``.
     - The sizer predicts each group's share at every corner.
       ``test_each_groups_share_matches_its_gate_offsets_in_ngspice`` holds
       the shares at tt and ss_cold against ngspice with a gate offset of one
       predicted sigma in each device, within 10%, and the sizer's checks of
       M2's saturation and the pfets' density run at every corner
       (``test_a_saturation_margin_just_over_the_tightest_device_misses_there``,
       ``test_a_density_floor_just_over_the_thinnest_pfet_misses_there``).
   * - F3
     - A cascode or a longer L did not remove the generator's supply step of
       4.9% at tt.
     - The study splits the step by holding each group's VDS at its
       low-supply value: MO 2.0, the mirror 0.9 and M2 2.0 points at tt in
       the first core. The chosen core's step is 1.7% (MO 1.1, mirror 0.4, M2
       0.2 points). k is set from a generator that fits the window with its
       mismatch at every corner (k = 3.5, margins of 1.91 uA of IB1 and 21.5 uA
       of the 340 uA).
     - ``test_the_outputs_share_of_the_supply_step_matches_ngspice_with_its_drain_held``
       holds the step and MO's part at tt against ngspice with the output
       held a fixed level above VSS, within 10% (1.10 points in both).
   * - F4
     - The window took the 3 sigma of 30 samples at tt for both ends, which
       bind at ss_cold and ff_hot.
     - The generator's sizer predicts IOUT's sigma at every corner from the
       Pelgrom fit and the sensitivity of IOUT to each device's gate. The
       window takes each end's 3 sigma at the corner where it binds, and the
       binding corner is picked with the spread applied.
     - ``test_the_predicted_sigma_matches_the_200_sample_runs`` holds the
       prediction at tt, ss_cold, sf_cold and ff_hot against 200 committed
       samples a corner, each at its resistor level, within 15%, and refuses
       results made on another netlist. ``tests/test_window.py`` picks the
       binding corner with unequal spreads in both orders at both ends.

Survivors of the random fault draw
----------------------------------

At a later review, eight single-line mutations were drawn at random in the
sizer, the tables, the compiler, the netlister and the bench runner. Each was
applied to a copy, the tables were rebuilt where the mutation touched them,
and the whole test suite was run. Six were caught. The two that passed, and a
Monte Carlo run that showed the first one's area wrong in use too, are below,
with the survivors of later draws (R4, R5).

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Failing case
     - Fix
     - Test or run that covers it
   * - R1
     - The mismatch deck biased each gate at 1/VGS instead of VGS. A_VT moved
       by less than 0.2%, the nfet's A_beta rose from 0.05 to 0.20 % um to
       0.07 to 0.29 % um, and every test passed. Nothing held the beta term
       or its correlation against a simulation.
     - The fit runs at the mirrors' own drive (nfet VGS 0.82 V near the
       sinks' gm/ID of 5, pfet VSG 0.53 V near the sources' 12) and writes
       the bias it read back from its run into ``mismatch.json``.
     - ``test_pair_spread_against_monte_carlo`` holds the current and gm
       ratio spreads of the sinks' pair and of a source-family pair, 200
       pairs each, within 15%. The ``mismatch_gate_inverted`` fault in
       ``signoff/cdba.toml`` plants the mutation in a copy, rebuilds the fit
       with ``hunt mismatch`` and runs these tests, which must fail. The
       tests' own pairs share the fit's deck, so under the patch they run at
       the inverted gate too, and all five pair tests fail (``signoff run
       signoff/cdba.toml --only faults`` at commit 98652df: simulated spreads
       of 0.06 to 0.8% against predictions of 0.4 to 6.9%). The mutated fit
       alone, held against the pairs at their right bias in a one-off run
       outside the suite, predicts the source pair's gm spread 25% high
       (5.08% against 4.05%) and its current spread 18% high.
   * - R2
     - The Z resistance was taken as the real part of the Z impedance. At
       10 kHz the two are within about 1%, so no test told them apart, and
       the suite passed with a ComplexWarning.
     - Rz is the magnitude. The test run turns a ComplexWarning into an
       error.
     - ``test_z_resistance_is_the_magnitude_of_the_z_impedance`` adds 30 pF
       at Z, so the phase at 10 kHz is large, and holds Rz to the magnitude
       of the admittance summed by hand. The real part fails it.
   * - R3
     - The sizer took each mirror's share of alpha's spread as the spread of
       its DC current ratio, sigma(dVGS) x gm/ID. alpha is a small-signal
       ratio, and in strong inversion the gm ratio spreads about half as much.
       A 200-sample Monte Carlo of the unit then at tt gave alpha sigmas of
       0.42% and 0.30% against the sizer's 0.80% and 0.57%, so the sinks
       carried far more gate, and G far more capacitance, than alpha needs.
     - alpha's spread is the gm ratio's, from the tables' d(ln gm)/dVGS and
       the fit's beta term with its correlation. The current spread stays
       for the offset at z. The sinks went from 44 to 32 um² a device, the
       shortest length their role allows.
     - ``test_unit_alpha_spread_against_monte_carlo`` holds the sizer's alpha
       sigmas at tt against 200 Monte Carlo samples of the sized unit within
       15%, and ``test_three_sigma_of_a_mirror_from_pelgrom`` against the
       square law by hand.
   * - R4
     - A later draw removed the ``abs`` from the unit's matched-drain check of
       MS_n and MCn, so that any V(n) below V(z) passed, and every test still
       passed.
     - The unit's magnitude checks (V(P), V(N), both matched-drain spacings,
       I(AGND) and k) are small functions of plain numbers, called by the
       sizer.
     - The magnitude-check tests in ``tests/test_cdu_sizer.py`` put each
       figure just past and just inside its limit on both sides of zero.
       With the ``abs`` removed from any one check in a copy, at least one of
       them fails.
   * - R5
     - A later draw turned the test-cell library's refusal of two cells with
       one name into a no-op, and every test and sign-off run still passed.
       The second cell's GDS would overwrite the first.
     - The refusal stands as it was.
     - ``samples_twice.toml`` in ``tests/cases/`` names ``sample_ptap``
       twice, and ``tests/test_samples.py`` refuses it with the other
       library refusals. With the refusal made a no-op in a copy of the
       package, that case fails and the other 19 tests of the file pass.
