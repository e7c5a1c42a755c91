Design review findings
======================

This table holds the findings of the design review of the plan (D1 to D13, in the order of that
document) and of the second review of the plan (S1 to S4). Each row gives the case that fails,
its severity, the fix or the reason there is none, and the test or run that covers it. A finding
is high when its case breaks a specification row or sign-off, medium when it costs margin or
budget, and low when it concerns the process. Where the cover is not built yet, the row names the
step of the order of work in the architecture that adds it.

The second review of the plan was made by reading the architecture, and nothing was simulated.
For each of its cases the rule is in the bandgap's block description, and the case is held on the
pending list as a project specification row in ``signoff/bandgap.toml``.

The hand analysis of step 2 changed the plan (H1 to H3), the schematic of step 3 changed it again (T1 to T6), and so did the startup of step 4 (T7 to T11). Those changes and the design values were
put to one more reviewer, who had only the brief, the plan, the first review and the analysis,
and who simulated its cases with the kit's models (R1 to R5). That reviewer did not check the
startup, noise, opamp2 and the bank as transistors, the ``ldo`` variant or the corner crossings.

The repair of the benches added B1 to B3, the cases that runs of the ``sf`` schematic at further
crossings and mismatch samples showed, and N1 of the review of the repairs, which concerns how those
cases are tested once the samples are drawn anew. The repair of the spread added P1, the draw that
missed the ``spread`` row, N2 and N3 of the same review, and P2 to P4, which its runs showed. The
repair of the library's conventions added M1 to M5 of the review of the library's conventions,
whose reviewer read the repair before it was handed out and ran operating points of the 8:2 pair.
The resistor primitive and ``bg_res`` of step 5 (a) added L1 and L4 of the review of steps 5 to 7
and the first half of N5. The layout check of step 5 (b) added N4 and the second half of N5, the
ring cut by different widths on each layer, covers D11, and closes the two probes of the first
layout review, a ``bg_npn8`` with one edge dummy removed and one with a 1.5 um gap in its ring,
both of which had passed DRC and LVS in ``signoff run``. The MOS primitive of step 6 added L2.
The repair of CI's time added C1 and C2 of the review of the repairs before step 7.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1 Output device cut off at zero load
     - At zero load n99 or p99 supplies only the R2 current, I_PTAT − I_CTAT/m, which can reach zero at −40 °C with a 3 sigma opamp1 offset. The output device then cuts off and the loop loses control.
     - high
     - The hand analysis keeps I_PTAT − I_CTAT/m at 1 uA or more at −40 °C at every corner after a 3 sigma offset, or a sink from the core mirror on ``vref`` carries the bias.
     - The hand analysis shows that the string alone gives 0.687 uA at −40 °C after a 3 sigma loop offset, so one nMOS copy of the bank reference sinks current from ``vref`` and the lowest bias is 1.360 uA (``make analysis``). Tests ``test_bias_just_past_1_ua_fails``, ``test_lowest_bias_in_both_orders`` and ``test_sink_is_the_fewest_copies_that_hold_1_ua``. The ``dc`` bench on the ``bandgap_sf`` schematic prints the bias (``dc.bias_ua``) at every corner, lowest 0.793 uA at ss_cold and 0.946 uA at fs_cold, to which the sink adds about 0.7 uA in n99 (``signoff run``). Test ``tests/test_operating_point.py`` holds the bias at tt to the analysis with its sign.
   * - D2 Startup fooled by the output stage
     - In ``ldo`` at ss_cold and 1.8 V the output device holds Vref up while the core is dead, so a startup that senses Vref never injects.
     - high
     - The startup senses a mirrored copy of I_CTAT in a resistor, and the output device is held off while current is injected.
     - ``bg_start`` senses a bank copy of I_CTAT / 8 in eighteen rhigh units, and while it injects it holds n99's gate at VSS and opamp1's first stage at VDD. Fault ``startup_injection`` (``tests/faults/startup_injection.patch`` removes both injection devices) must fail ``spec:startup_fast`` in ``signoff run``, and test ``test_startup_fault_removes_both_injection_devices_and_nothing_else`` checks that the patch applies and removes exactly those two. Not built yet: the ``ldo`` stage of step 5.
   * - D3 Startup rows pass a stuck reference
     - Settling measured against the final value passes a reference stuck at a wrong level. On the 10 ms ramp it gives a negative time when Vref settles during the ramp.
     - high
     - The target is the DC operating point of the working state at the same corner. A run that ends outside the 1 % band prints no figure, and settling during the ramp counts as 0 us.
     - The four startup benches at every corner in ``signoff run``, each taking its target from a dc continuation of the working state in the same deck. Tests in ``tests/test_startup_benches.py``: a recorded reference stuck at 0.35 V (``tests/cases/startup_stuck.txt``) prints no figure, one that settles 3 ms into the 10 ms ramp (``tests/cases/startup_slow_early.txt``) reads 0 us, ends 1.1 % and 0.9 % low fail and pass, and a known exponential reads 5 us ln 100.
   * - D4 One compensation for two output stages
     - p99 is a common-source stage and n99 a follower, so loop gain differs by 3 to 140 over the load range and one network cannot keep both stable. No DC or 100 Hz row sees a loop that rings.
     - high
     - Each variant carries its own compensation, and the locked rows ``loadstep_settle`` and ``loadstep_ripple`` measure the ringing.
     - For ``sf``: the ``loadstep`` rows at every corner with 0 and 1 nF, and beside them in the same ``signoff run`` the project row ``loop_pm`` (Tian's method at n99's gate, six loads and capacitors at every corner, worst 51.5°). Not built yet: the same for ``ldo`` in step 5.
   * - D5 Supply current worst at fs_cold, not ff_hot
     - I_CTAT = VBE3 / R' is 1.45 times higher cold with bcs resistors than at ff_hot. A current budget checked at ff_hot reaches about 50 uA at fs_cold against the 40 uA limit.
     - high
     - The hand analysis sums every branch at every corner, p01 and p02 run at I_CTAT/4, and the startup diode is fed from the supply.
     - The hand analysis sums every branch at every corner, the startup's own run included, and finds fs_cold worst at 35.90 uA (``make analysis``). Tests ``test_iq_just_past_40_ua_fails`` and ``test_worst_supply_current_in_both_orders``. The ``iq`` row on the schematic, startup included, is worst at fs_cold (``signoff run``; the figure is in the block description).
   * - D6 V_T coefficient K from a fixed-current probe
     - Q3's current scales as VBE3/R and rppd has tc1 = +170 ppm/K, so K is about 16.4 to 16.6 rather than the 15.8 of a fixed 2 uA probe. A design at 15.8 leaves about 50 ppm/°C of tilt before the hbt corners (about ±20 ppm/°C) and the curvature (about 30 ppm/°C) are added.
     - high
     - K is taken from an ngspice run of the whole CTAT generator at its own bias, and curvature and tilt are printed at every corner.
     - K comes from the CTAT generator at every corner: 18.3 to 19.2 with V_T ln 8 against 15.4 to 16.0 for the fixed probe, and 17.18 without leakage, 17.16 as built (findings H2 and R3). The study deck of the whole core agrees with the analysis on dVref/dT at −40 °C and 125 °C to 0.05 uV/K against a tolerance of 15 uV/K, checked by ``make analysis``. Tests ``test_study_with_the_ptat_term_doubled_fails_on_the_slopes`` and ``test_worst_tempco_in_both_orders``. The ``tempco`` row on the schematic gives 22.2 to 40.0 ppm/°C, within 0.6 ppm/°C of the analysis at each corner (``signoff run``).
   * - D7 Which coefficient of V_T
     - The paper's equation (4) can be read with the V_T coefficient factored out or as printed. The two readings differ by a factor of about 2.5 in the PTAT term.
     - high
     - The architecture writes the zero-tempco condition out in full.
     - The study comparison of ``make analysis`` at −40 °C and 125 °C, and tests ``test_study_with_the_ptat_term_doubled_fails_on_the_slopes``, ``test_study_with_the_slope_swapped_fails`` and ``test_vref_is_the_string_walked_node_by_node``.
   * - D8 Spread budget exceeded by opamp1 alone
     - Near Vref = 0.3 V an opamp1 offset moves Vref by about 0.72 %/mV, so a 10u/1u input pair alone gives 2.2 % sigma against the 1 % allowed.
     - high
     - Device areas are allocated term by term (opamp1 inputs at least 150 um² each, opamp2 pair 40 um², p107 and p02 at least 100 um²), and all six resistors sit in one array.
     - The spread budget of the hand analysis gives 0.849 % one sigma with opamp1 inputs of 800 um² each and Q1 and Q2 of 72 and 9 units (finding H1). Tests ``test_opamp1_offset_gain_is_the_papers`` and ``test_opamp2_offset_gain_is_the_papers``. The 40-run Monte Carlo of the ``bandgap_sf`` schematic gives 0.889 % one sigma (row ``spread`` of ``signoff run``), which the 40 samples estimate to about ±11 %.
   * - D9 CI budget
     - On two cores, DRC, LVS, extraction and benches at five corners for two variants take about 57 of the 60 minutes before the ADC is added.
     - medium
     - A cell used by both variants is checked once, stretch rows run at tt only, the tempco faults run in one variant, and the slow ramp uses a coarse step until its end.
     - ``.ci/run`` prints the minutes of each part against the budget table of the architecture on every run.
   * - D10 Order of work too coarse
     - The schematic step could not meet the startup rows without a startup, and each step was larger than one issue.
     - low
     - Eleven steps of about three hours each, every one ending in a signoff run.
     - The eleven-step order of work in the architecture. The project is at step 2.
   * - D11 Layout check fails clean cells
     - A check that demands a ring and dummies everywhere fails a clean cell that has no matched group.
     - high
     - Each cell has an intent file that names the protections of each matched group, and the check holds the layout to that file.
     - ``make check`` in CI on ``bg_npn8``, ``bg_res`` and the library's example, each against the intent file beside its generator. Tests in ``tests/test_check.py``: both clean cells pass, a cell whose intent names no matched group passes (``test_cell_with_no_matched_group_passes``), and the cells with a ring gap, a side without contacts, a ring of the other kind, a ring on another net and a removed dummy fail. Faults ``guard_ring`` and ``dummy`` in ``signoff run`` (the ring of ``bg_res`` left out, one end dummy of ``bg_res`` left out).
   * - D12 Untapped cells fail latch-up rules
     - The startup and Q3 cells had no substrate tie, so the PDK's DRC deck flags LU.a and LU.b on them.
     - high
     - Every cell that holds devices has its own ties or ring, and the project's rule script runs on every such cell.
     - ``bg_npn8`` carries its own ptap guard ring on VSS and passes the full DRC deck of the PDK, LU.a and LU.b included, in ``signoff run signoff/bandgap.toml``. The ring is read back from the built GDS by ``tests/test_ring.py`` and ``tests/test_bg_npn8.py``. Not built yet: the project's rule script (LU.b and wide-metal spacing), added in step 7 with the Q3 and startup cells.
   * - D13 ADC linearity from the ramp alone
     - INL and DNL computed from the ramp voltage at each counter edge miss a comparator offset that drifts over the range and codes lost where the comparator edge meets the clock.
     - high
     - Code against input is measured on the whole converter over a short, slow input ramp. The ramp record is kept as a second method and compared at one point.
     - Not built yet: the ADC linearity bench, added in step 10 (ADC).
   * - S1 Load-step rows pass a collapsed reference
     - In ``ldo`` at ss_cold and 2.5 V with a 0 to 1 mA step, the slow opamp1 lets ``vref`` be pulled below ground. Its inputs fall below the nMOS threshold and Vref stays there, yet settling to the end-of-step value reads about 1 us and the tail 0 mV.
     - high
     - The load-step bench prints no figure when a step ends outside 1 % of the DC operating point of the working state at that load.
     - The ``loadstep`` bench of ``sf`` at every corner, and tests ``test_loadstep_prints_nothing_for_a_collapsed_reference`` (a recorded collapse, ``tests/cases/loadstep_collapsed.txt``), ``test_loadstep_with_a_step_that_misses_its_dc_value`` and ``test_loadstep_just_inside_the_band``. Not built yet: the ``ldo`` stage of step 5.
   * - S2 Startup never run loaded
     - At sf_hot with 300 Ω on VREF, the output device held off leaves ``vref`` at 0 V and V_b near 0.08 V. The opamp1 pair sits below its common-mode range after the startup has turned off, and Vref rises late or not at all.
     - high
     - Binding project rows ``startup_fast_loaded`` and ``startup_slow_loaded`` run both ramps with a resistive 1 mA load against a 100 us limit. The common-mode limit of opamp1 is extended down to ``vref`` = 0 V.
     - Rows ``startup_fast_loaded`` and ``startup_slow_loaded`` at every corner in ``signoff run``, with the resistor set from the corner's unloaded Vref in the same deck. Opamp1's inputs sit one VBE above ``vb``, so they stay in range with ``vref`` at 0 V, and the loaded fast ramp settles at every corner (figures in the block description).
   * - S3 No VREF load capacitance defined
     - ``ldo`` at zero load has about 73° of phase margin with 5 pF on VREF but only about 7° with a 1 nF decoupling capacitor.
     - high
     - The port table permits 0 to 1 nF on VREF. Project rows ``startup_fast_cload``, ``loadstep_settle_cload`` and ``loadstep_ripple_cload`` run at 1 nF beside the locked rows at the bare node.
     - For ``sf``: rows ``loadstep_settle_cload`` and ``loadstep_ripple_cload`` at every corner (settling at most 35.9 us), and ``loop_pm`` with 1 nF at every load (at least 51.5°). Row ``startup_fast_cload`` at every corner in ``signoff run``. Not built yet: the ``ldo`` rows in step 5.
   * - S4 Startup current removal checked only at tt
     - The residue was a stretch row at tt only. At ff_hot a residual 0.2 uA into Q3 shifts Vref by about 0.55 mV and still fits every limit.
     - high
     - Binding project rows ``startup_residual`` (every corner) and ``startup_residual_hot`` (3.6 V, 125 °C, every process corner) hold the residue to 0.02 uA.
     - Rows ``startup_residual`` and ``startup_residual_hot`` in ``signoff run``, read by the slow ramp from copies of the four devices that touch the core. Test ``test_the_residual_sees_an_injection_gate_left_on`` on a stand-in, and ``test_residual_against_the_startup_alone``, which holds the figure at tt to the analysis's run of the startup alone within 0.7 to 1.4 times.
   * - H1 One Q2 unit spreads Vref by 2.2 %
     - The kit's mismatch model draws the saturation current of every npn13G2 instance with a 10 % sigma. With Q1 and Q2 as 8 and 1 single units the spread budget gives 2.171 % one sigma against the 1 % allowed.
     - high
     - ``bg_npn8`` holds 72 and 9 units in a 9 × 9 common centroid, which brings the budget to 0.849 %. Since P1 it holds 160 and 20 units.
     - The spread budget of ``make analysis``, ``tests/test_values.py`` (the schematic against the generated values) and LVS of ``bg_npn8`` with 121 devices in ``signoff run``. The 40-run Monte Carlo on the schematic gives 0.889 % (``signoff run``).
   * - H2 VBE2 − VBE1 is not V_T ln 8
     - The npn13G2 model has a forward emission coefficient of 1.018 that rises by 1.5e-4 per K, so VBE2 − VBE1 rises about 8 % faster than V_T ln 8, and the leakage of R3 adds about 1.5 %. A design with V_T ln 8 puts K about 1.6 too high, which tilts Vref by about 130 ppm/°C.
     - high
     - Equation (2) takes the simulated difference of VBE2 and VBE1.
     - The study deck comparison of ``make analysis`` at 27 °C and on dVref/dT at −40 °C and 125 °C.
   * - H3 The PTAT feed of Q3 makes the tempco worse
     - The plan feeds Q3 from a current closer to PTAT where the worst corner leaves less than 15 ppm/°C. In the ideal deck a PTAT feed raises the worst corner from 40.5 to 48.5 ppm/°C, because the steeper VBE2 − VBE1 already bends Vref the other way.
     - medium
     - The margin is 19.5 ppm/°C with the p01 feed, so no correction is used. A feed constant over temperature gives 27.8 ppm/°C and is the correction to use if the margin is lost.
     - The Q3 feed table of ``make analysis``.
   * - R1 Tempco at ss_cold with a five-transistor opamp1
     - With a five-transistor opamp1 at 1.8 V the input device on the diode side of the load keeps about 0.25 V of drain voltage while the other sits near 0.9 V. The offset is −0.77 mV at −40 °C and moves with temperature. The reviewer's run gave 55.1 ppm/°C at ss_cold with the earlier string.
     - high
     - The analysis now takes this offset and the bank's output conductance at each corner's supply, and gives 43.7 ppm/°C at ss_cold with the present string. Opamp1 must hold both sides of its pair at equal drain voltages, which the schematic step chooses.
     - Opamp1 has two stages, and its second stage takes the first stage's output at the load's current density, so both drains of the pair sit at VDD − VSG. The ``tempco`` row on the schematic gives 29.9 ppm/°C at ss_cold (``signoff run``).
   * - R2 PSRR at 100 Hz with a five-transistor opamp1
     - The same offset follows the supply. The reviewer's ac run gave 41.3 dB at ss_cold against the 50 dB limit, and the analysis gives 2.4 to 3.9 mV/V of line, 49 dB at ss_cold.
     - high
     - The same opamp1 topology requirement as R1.
     - The ``line`` row on the schematic gives 0.06 to 0.10 mV/V at every corner with the two-stage opamp1 (``signoff run``), and ``miss:opamp1_supply_coupling`` is closed. The ``psrr`` row gives 53.1 to 60.5 dB (finding T5).
   * - R3 Diode leakage missing from the analysis decks
     - The decks simulated one unit of each diode and copied only its emitter current, so the collector-substrate leakage of the other units (85 pA a unit at 125 °C, 1 % of a Q1 unit) was lost. With it the worst corner moved by up to 7 ppm/°C for the earlier string.
     - medium
     - The decks copy the substrate current too and bias Q1 and Q2 at the string's ``x`` and ``vb``. Equation (4) takes the leakage off the diodes' emitter current, and the string is chosen by its worst corner with leakage.
     - The study deck of ``make analysis``, which simulates the core with real diodes, agrees to 0.05 uV/K at 125 °C. Test ``test_leakage_leaves_the_string_in_both_models``.
   * - R4 Load step with 1 nF slew-limited
     - With 1 nF on VREF the step from 1 mA to 10 uA settles in 50.3 to 56.2 us at tt and 52.3 us at ss_cold against 50 us. Only the 10 uA load, the string and the 0.63 uA sink pull Vref back, and opamp1 turns n99 off with at most its 1.25 uA tail.
     - medium
     - The reviewer's run reached 36 to 39 us with an opamp1 tail of 7 units and a sink of 8 units, which costs about 9.7 uA at fs_cold (about 31 uA in all). The sizes are chosen with the load-step bench.
     - Rows ``loadstep_settle_cload`` and ``loadstep_settle`` on the schematic: 13.3 to 35.9 us with 1 nF and 9.9 to 21.9 us without, at every corner, with opamp1's tail of two copies and sixteen sink copies on ``vref``. ``miss:loadstep_cload_slew`` is closed.
   * - R5 Area goal
     - The device outlines of the generated values and the drawn ``bg_npn8`` add up to 16.5k of the 20k um² goal before dummies, rings, routing, n99, the startup and the compensation.
     - low
     - The bank unit is halved to 8/10 um, which raises the spread budget only to 0.849 %. The compensation of step 3 uses cmim, because a MOS capacitor on opamp2's first stage (about 0.7 V) sits near its threshold at ss_cold, and adds 3.9k um² (output loop) and 21.6k um² (core loop) of capacitor, so the goal is exceeded.
     - Not built yet: the area of the whole layout, measured in step 8. The goal is not a binding row.
   * - T1 Opamp2 cannot reach the bank gate
     - A pMOS-pair opamp2 with an nMOS mirror keeps its output below its tail node, about 1.1 V, while the bank gate sits at VDD − VSG, 2.7 V at 3.6 V. The analysis checked only the nMOS side of that output.
     - high
     - Opamp2 has a second stage, one nMOS 8/20 that sinks the current of a diode-connected bank unit, so the bank copies it. Both drains of the pair sit at the nMOS VGS.
     - The ``dc``, ``line`` and ``tempco`` rows at every corner on the schematic (``signoff run``). The analysis now names the check "opamp2 second stage below the bank gate" and counts the stage in the supply current.
   * - T2 DC solutions that are not the working state
     - Without a startup, ``op`` with a ``.nodeset`` failed or ended away from the working state in trials at tt and at 3.3 to 3.6 V, each temperature of ``dc temp`` restarts the solution, and a start with Vref, e1 and e2 clamped let one mismatch sample slide into a state with Vref at 2.2 V.
     - high
     - Each bench starts at 1.5 V with q3 and the gate of n99 clamped, releases the clamps by 1.77 V and follows the working state by continuation. A bench prints nothing when I_PTAT or Vref leave their working range at any point, and ``reltol`` is 1e-5.
     - Tests ``tests/test_bench_arithmetic.py`` (a stuck stand-in and one that leaves the working state at one temperature print nothing), 40 of 40 Monte Carlo samples and every corner and crossing in the working state. The case of the output device left on in the zero state, kept as ``miss:zero_state_output_on`` until step 4, is closed by the startup: while it injects, ``bg_start`` holds n99's gate at VSS and opamp1's ``COMP`` at VDD, and the four startup benches, which start from VDD = 0 with the clamps off, settle at every corner (``signoff run``). The dc benches keep the clamped start (block description, Benches). The small-signal benches of step 3 also failed ``op`` from scratch (the npn's self-heating node ran away), and hold their loop nodes at the continuation's values through 1e12 H, with every self-heating node starting at zero, and check that the holds carry no current (block description, Benches).
   * - T3 Tempco of untrimmed parts
     - The tempco row holds at the nominal corners, but 40 mismatch samples at tt give 21.0 to 69.3 ppm/°C, and one of them exceeds 60 ppm/°C. The opamp1 offset and the diodes' saturation currents tilt Vref as they shift it.
     - medium
     - None in this step. The specification judges tempco at the corners, and a trim is planned for the next release. Larger opamp1 and diode devices would narrow the tilt at a cost in area.
     - Pending row ``miss:tempco_mismatch``, from a ``signoff sim`` run of 40 samples outside CI.
   * - T4 Core loop unstable
     - The loop of opamp2 and the bank has two high-impedance nodes and a gain of about 7 from ``pg`` to ``a``. Uncompensated it had −52° of phase margin at 792 kHz at tt, and a transient from the clamped start settled into a 100 kHz oscillation of ``q3`` and ``pg``. The analysis and the second review had not looked at this loop.
     - high
     - Eight cmim units of 52 × 52 um (32.5 pF) from opamp2's first stage to VSS.
     - Project row ``core_loop_pm`` (Tian's method at the bank's gates, ``bandgap_sf_coreloop``) at every corner: 54.8° to 70.7°. The ``loadstep`` transients settle at every corner.
   * - T5 PSRR set by the Miller capacitor
     - With a Miller capacitor around opamp1's pMOS second stage, n99's gate follows VDD above the loop's dominant pole, so the PSRR at 100 Hz is the output loop's gain there plus about 2 dB. A 10.1 pF capacitor gave 48.4 dB at sf_hot, and a Miller network on opamp2 took another 6 dB, because the bank's gates follow VDD while its first stage follows ground.
     - high
     - Opamp1's capacitor is 5.84 pF, with sixteen sink copies on ``vref`` to keep the phase margin with 1 nF, and opamp2 is compensated to ground. An Ahuja network would remove the coupling, but by the node voltages of a dc run at ss_cold and 1.8 V its cascode would leave opamp1's pair about 50 mV of headroom.
     - Row ``psrr`` at every corner: 53.1 dB at sf_hot, the least margin of any met row. Test ``test_psrr_at_100_hz_against_a_tone`` compares the ac figure with a 10 mV tone at tt.
   * - T6 Small-signal benches held at the wrong load
     - The benches that hold a loaded point took the sweep's point at base + load / 10 uA, which is right only for the load bench's 1 mA ramp. With the ramp set to the load itself, the ``loop`` runs at 10 uA were held at 0.1 uA and the ``zout`` run at 250 uA at 62.5 uA. The output impedance then integrated to about twice the ``load`` bench's figure.
     - high
     - A loaded bench holds the last point of its sweep, where the ramp has reached the load.
     - Test ``test_load_regulation_against_the_integrated_output_resistance`` (2.89 uV from five ``zout`` runs against 2.49 uV from ``load`` at tt), which found it, and ``test_zout_holds_the_load_it_is_given`` on a stand-in whose resistance tells the load. The ``loop_pm`` rows at 10 uA are from the corrected bench.
   * - T7 Trapezoidal integration reads a residual that is not there
     - After the comparator turns the injection gate off, trapezoidal integration rings on that node. At ss_cold the fast ramp then read 1.5 uA of residual injection, against 3.0e-9 uA with gear on the same deck.
     - high
     - The startup benches run with gear. With the dc tolerances (reltol 1e-5) the fast ramp crawled at ss_cold, and with reltol 1e-4 it stopped at ff_hot with a time step too small in the startup's diode, so the transient runs at reltol 1e-3, a millivolt against the 5.9 mV band.
     - The startup rows at every corner in ``signoff run``, and ``test_residual_against_the_startup_alone``, which holds the residue at tt to the analysis's dc run of the startup within 0.7 to 1.4 times.
   * - T8 Long supply-fed devices drop the hold in a fast ramp
     - The comparator's tail and the pull-up of ``hold`` are long pMOS with their gates on VSS. In a 1 us ramp their channel charge pulled ``hold`` below ground and the tail node to about −9 V, so the output was not held until the ramp ended. At ff_hot 1 nF on ``vref`` had charged to 1.7 V by then, and the run ended outside the band.
     - high
     - A cmim from VDD to ``hold`` (14 × 14 um) and one from VDD to the tail node (10 × 10 um) carry both up with the supply.
     - Row ``startup_fast_cload`` at every corner in ``signoff run``, ff_hot included.
   * - T9 Opamp1 winds up while its output is held
     - With only n99's gate held, opamp1 drives its second stage fully on while ``vref`` sits at 0 V. When the hold let go, Vref rose to 2.16 V at tt, and with 1 nF the fast ramp settled in 123 us at tt and 111 us at fs_cold.
     - high
     - While it injects, the startup also pulls opamp1's first stage (``COMP``) to VDD, so the second stage starts from off and the fast ramp with 1 nF settles inside the startup rows. Vref still overshoots well above its final value when the hold lets go with no capacitance on ``vref``, and on the return from a supply dip.
     - Rows ``startup_fast`` and ``startup_fast_cload`` at every corner in ``signoff run``.
   * - T10 Self-heating nodes of the extracted ``bg_npn8`` start unset
     - The held benches start ``op`` with every npn's self-heating node at zero through nodesets named from the schematic. In ``signoff run`` the drawn ``bg_npn8`` comes from its extracted layout with its devices renumbered, so its 81 nodesets named nothing, and the ``coreloop`` bench at ff_hot found no working state there while it passed on the schematic.
     - medium
     - ``render.py`` also writes the renumbered names of each cell that the configuration takes from its layout, one for each device.
     - Tests ``test_a_drawn_cell_adds_one_renumbered_name_for_each_of_its_devices`` and ``test_the_drawn_cells_of_the_configuration_are_in_the_rendered_thermal_nodes``; row ``core_loop_pm`` at ff_hot in ``signoff run``.
   * - T11 The load-step transient stops on still stretches
     - At the dc benches' reltol of 1e-5, ngspice stopped the load-step transient with a time step too small while the core sat still: with 1 mA and 1 nF at the crossings of ss MOS with bcs resistors at 1.8 V and of ff MOS with wcs resistors at 3.6 V, and at ff_hot with 1 nF after a 1 uV change of the supply source's end. Such a run gives no figure, so a row fails for the simulator's sake.
     - medium
     - The transient runs at reltol 1e-4, vntol 1e-7 and abstol 1e-12 after the dc continuation, which keeps 1e-5. A 1 % band and a 1 mV tail need no more.
     - Rows ``loadstep_settle``, ``loadstep_ripple`` and their ``cload`` rows at every corner in ``signoff run``, with the same settling times as at 1e-5 within 0.02 us; the load steps of ``crossings.py`` at 2.5 V, with and without 1 nF, run to their end at every crossing, and those at 1.8 V did in ``standalone.py --dynamic`` at 908dcb9 (block description, Corner crossings).
   * - B1 A wrong state read in one mismatch sample
     - At the crossing of ff MOS, bcs resistors, wcs HBT, −40 °C and 3.6 V, the ``dc`` sweep of sample 10 of CI's draw hopped between two solutions on every step from 1.59 V up, and the bench read 0.6924 V and 40.03 uA at 3.6 V. A transient from that point settles at 0.5943 V and 36.14 uA. The sample failed ``iq`` and raised the spread of the 40 samples to 2.77 %, though the bounds of 0.4 to 0.8 V and 0.5 uA let it through.
     - high
     - Each bench checks that the points it reads bend by less than 50 uV between neighbours in Vref and n99's gate (``benches/branch.part``). Off one branch, ``dc``, the startup targets and the held benches read the state that a 60 us transient from that point settles in (``benches/settle.part``), and ``line``, ``tempco``, ``load`` and ``loadstep`` print no figure.
     - Tests ``tests/test_branch.py`` on the recorded sweep of sample 10 and a working sweep, bends just past and just inside the bound on each node, and a missing and a garbled recording. ``live.py`` reads sample 10 at 0.59436 V and 36.14 uA against 0.59429 V and 36.14 uA from the operating point after a supply ramp, and an earlier run, before every bench started its self-heating nodes at zero, read it from the settled state at 0.59429 V. ``crossings.py`` reads 18 runs from a settled state (block description, Wrong states and stopped runs, and Corner crossings). The crossing's 40 samples give 0.764 %.
   * - B2 No operating point at two cold crossings and in two samples
     - The clamped start found no solution with tt and with ff MOS at −40 °C and 3.6 V (``startup_fast``, ``startup_slow``, ``psrr``, ``loadstep``), and in samples 20260001 and 20260025 of ``dc`` at fs_cold. ngspice stopped the sweep after a NaN temperature in an npn's self-heating node, the bench printed nothing, and a row failed for the simulator's sake.
     - high
     - ``dc`` and ``line`` start each npn's self-heating node at zero, as the other benches but ``tempco`` did already (at tt its first point at −60 °C stops with them). Every bench in ``signoff run`` is a command, ``benches/attempts.py``, that runs the deck again where ngspice stops it, with a finer transient after a stop in a transient, then with 1 pS from every node to ground, then with no tolerance tighter than reltol 1e-6, and last with those together where runs stopped in two kinds of analysis, and prints the way that gave the figure. The retries cost time only where a run stops.
     - Tests ``tests/test_attempts.py`` on the recorded logs of three stopped sweeps, a stalled ramp and a run that ended, in both orders of two stops, with every way stopped, and with a log that is empty, cut short or reports another error. ``live.py`` gives every case a figure.
   * - B3 Slow ramps that stall
     - With 20 samples each at sf_hot, ss_cold, fs_cold and ff_hot (``--seed 7070``), ``startup_slow`` stopped with a time step too small in 5 of 80 runs, while the supply passed 0.78 to 1.04 V, and so did the residue run at 125 °C and 3.6 V of the ff, bcs, wcs crossing. The same deck passed with a 1 us step or at reltol 1e-4, so the stall is the step control at the startup's kick.
     - medium
     - Way 1 of ``attempts.py`` runs the transients at reltol 1e-4 with a fifth of their step.
     - ``test_a_stalled_ramp_is_tried_with_a_finer_step_before_the_shunt``, and ``live.py`` on the six stalled runs.
   * - N1 Tests tied to a mismatch seed
     - The kit draws mismatch once for each instance in netlist order, so any added unit redraws every later sample. A test that runs sample 10 would soon test an ordinary sample and pass with the repair reverted.
     - medium
     - The sweeps and the stopped runs are recorded in ``tests/cases/``, and the bench's own branch and retry code is tested on the recordings without a circuit. The live cases run outside CI through ``live.py``, which first checks that the old benches still misbehave at each named sample and fails loudly where one no longer does.
     - ``tests/test_branch.py``, ``tests/test_attempts.py`` and ``tests/test_crossings.py`` in ``make test``; ``live.py`` outside CI.
   * - P1 A new draw of 40 samples misses the spread row
     - CI's draw of 40 samples at tt gave 0.883 % sigma over mean against the row's 1 %, and the draw of ``--seed 2026`` gave 1.007 %. With 72 and 9 npn units the analysis budget was 0.849 % (0.875 % with 256 draws), so a draw of 40 missed about once in ten, and each cell drawn later renumbers the devices, which draws the samples anew.
     - high
     - Q1 and Q2 hold 160 and 20 units (``bg_npn8`` redrawn as 15 × 12 with 58 dummies), chosen from the option table of the analysis as the only option at or below the project's target of 0.70 %. The budget is 0.697 %.
     - Six recorded draws of 40 at tt (CI's, ``--seed 2026`` and seeds 2027 to 2030) give 0.710, 0.693, 0.675, 0.656, 0.766 and 0.804 %, pooled 0.733 % over 240 samples, and ``make spread`` holds the pooled figure to the budget in CI (block description, Spread). CI's own draw in ``signoff run`` is row ``spread`` at tt.
   * - N2 Spread options that cannot work
     - The kit draws the npn mismatch as a 10 % area factor for each instance (``qarea``), whatever Nx, le or we, so a larger emitter leaves the npn term where it is. At zero tempco the relative shift of Vref for an error in VBE2 − VBE1 is set by the 1 : 8 ratio, whatever the string, so a lower gain does not help either.
     - medium
     - ``options.py`` solves the core again for each option at zero tempco with its own string and draws its devices at its own bias. More Q1 and Q2 units, a larger opamp1 pair, both, and wider rppd units were tried.
     - The option table of the analysis, from one run of ``make options`` outside CI. Tests ``tests/test_options.py`` hold the choice of the best ratio in both orders, an option just past the target and one that did not solve.
   * - N3 A pooled comparison that cannot see small terms
     - 240 samples give a sigma to about 4.6 %, and the analysis's terms are known to a few percent, while leaving out the opamp1 pair moves the prediction by about 6 %. A pooled comparison alone catches a factor of 2 and a missing or doubled npn term, not the smaller terms.
     - medium
     - The pooled figure is held to the budget within twice the root-sum-square of both relative errors, 1 / sqrt(2 (n − 1)) for the samples and the terms' shares over 1 / sqrt(2 (256 − 1)) for the analysis (±10.2 %). Each group (npn, opamp1 pair, opamp2, bank, Q3, resistors) runs 40 samples of the ``dc`` bench with mismatch on in that group alone (``mm_ok = 0`` on every other kit instance, in that deck only) and is held to its own line.
     - ``make spread`` in CI on the recordings ``blocks/bandgap/spread/draws.txt`` and ``groups.txt``, which fail when drawn from another netlist; ``tests/test_draws.py`` with cases just inside and past each band, stale, missing and garbled recordings.
   * - P2 Too few draws in the analysis
     - The analysis drew each device 64 times, which put the rppd unit at 1.20 % where 400 draws at three seeds give 1.53 to 1.70 %. With 72 and 9 units the deck with mismatch on in ``bg_res`` alone spread Vref by 0.272 % against a line of 0.196 %, outside its band, and the budget was 0.03 % low in total.
     - medium
     - Each device is drawn 256 times, so each sigma carries about 4.4 % of its own, and the budget and the option table were made again with them.
     - The group runs in ``make spread``, where the resistors now give 0.262 % against 0.269 %.
   * - P3 CTAT sweeps of the analysis that hop between solutions
     - With 144 and more npn units the CTAT run of the analysis hopped between two states from one degree to the next at tt and ss_cold. Q1's substrate current changed sign on every other point, and VBE1 bent by 0.7 mV. The analysis took the sweep as it was and printed a tempco of 63.7 ppm/°C and 49 % leakage for 144 : 18.
     - medium
     - Each npn's self-heating node starts at zero through a nodeset, as in the benches, and ``run.py`` refuses a sweep whose diode voltages bend by more than 0.1 mV between neighbouring degrees or whose substrate current falls below zero (a working sweep bends by 12 uV at most).
     - Tests in ``tests/test_options.py`` with bends just inside and past the bound on each diode, an alternating sweep and a negative substrate current; ``make analysis``. The wider rppd units of the option table still hop at ss_cold and give no figure.
   * - P4 A line sweep that ends off its branch
     - With 136 and 17 units the ``line`` sweep at ff_hot settled on a cycle of four states from 1.5 V to 3.6 V (Vref 0.547 to 0.691 V). ``branch.part`` saw it and the bench printed no figure, so the row failed, while the same deck with 1 pS from every node to ground runs on one branch (0.60754 V at 1.8 V, 0.60745 V at 3.6 V).
     - high
     - ``attempts.py`` also takes a sweep that ends off one branch without a figure as a stop and runs the deck again in the ways that can help (way 2, then way 4 where another kind of stop was seen). A bench that reads a settled state keeps its figure.
     - Tests in ``tests/test_attempts.py`` on the recorded log ``tests/cases/branch_left_line.out``, in both orders with a stopped sweep, with every way off the branch and with a settled figure; row ``line`` at ff_hot in ``signoff run``.
   * - M1 Delta-VBE is not V_T ln 4 in this kit
     - The kit's VBIC card has n_f = 1.018, so 1 uA into each device of the 8:2 pair gives 36.70 mV, 2.4 % above V_T ln 4 (35.86 mV), and corners that differ only in MOS or passives print the same value.
     - medium
     - The row ``dvbe`` of ``signoff/sg13prims.toml`` holds n_f V_T ln 4 = 36.50 mV within 1.5 % at 27 °C, with n_f read from the kit's card by ``examples/hand.py``, corners tt, ss_wcs and ff_bcs that differ in their HBT models, and a reason that names the bench's lack of a supply.
     - ``signoff run signoff/sg13prims.toml`` (extracted ``npn_ratio4``: 36.702 mV at tt, 36.708 at ss_wcs, 36.698 at ff_bcs). Tests in ``tests/test_example_bench.py``: the configuration's bounds equal ``hand.py``'s, n_f follows an edited card, a missing or garbled card fails, and the bench on the schematic netlist with one pair at 1:2 (about 18 mV) or swapped (about −37 mV) falls outside the row.
   * - M2 The kit's npn13G2 range names le and we the other way round
     - The kit's PCell technology file fixes minLE = maxLE = 0.07u and minWE = maxWE = 0.9u while the PCell's code exchanges le and we, so a range read as written refuses ``bg_npn8``'s le of 0.9 um and stops every build.
     - high
     - ``sg13prims/pcell.py`` maps the two through the PCell's exchange, and any value off a fixed size is refused with the PCell's and the parameter's name.
     - Tests in ``tests/test_pcell.py``: every PCell default lies inside the range read (a swapped read fails), le and we just off 0.9 and 0.07 um are refused, a number where a string was used and a string where a number is wanted are refused, and a garbled technology file (``tests/cases/garbled_pcell_tech.json``) fails.
   * - M3 A matched pair without a Monte Carlo
     - 40 seeds of the 8:2 pair at tt gave 33.48 to 40.01 mV (sigma 1.63 mV), which a nominal row cannot see.
     - medium
     - The row ``dvbe_sigma`` of ``signoff/sg13prims.toml`` takes 20 samples with ``statistic = "sigma"`` and holds them to the hand estimate n_f V_T 0.1 sqrt(1/8 + 1/2) = 2.08 mV within 3 sampling sigmas (1.07 to 3.09 mV), whose 10 % is the kit's area draw for each instance read by ``examples/hand.py``.
     - ``signoff run signoff/sg13prims.toml`` (1.82 mV over 20 samples at tt). Tests ``test_sigma_bounds_catch_a_factor_of_two`` and ``test_edited_mismatch_library``, in which a mismatch library that draws no mismatch or is garbled fails.
   * - M4 An existing test broken by the new count check
     - The corner-variant test of ``bg_npn8`` draws 8 and 1 units 1.59 pitches off centre, which the new count and centroid checks refuse.
     - low
     - ``tests/build_variant.py`` passes its own counts (8 and 1) and a bound of 1.6 pitches, with the reason that it tests the reader, not a matched cell.
     - The test of the variant in ``make test``; tests in ``tests/test_counts.py`` hold a pattern just inside and just past the bound in both orders of two devices, a moved unit and a 2:1 pattern where 4:1 was meant.
   * - M5 CI reads only the last verdict
     - ``.ci/run`` read the last ``SIGNOFF`` line of all runs and accepted OPEN, so a second configuration could end OPEN, or hide behind the first, and its minutes were never printed.
     - medium
     - ``.ci/run`` reads each configuration's verdict line by its name, accepts PASS or OPEN for ``bandgap-sf`` and only PASS for ``sg13prims``, and prints the minutes of the library's run beside the budget table.
     - ``bash .ci/run`` on a clean clone (the closing note of the repair of the library's conventions gives its verdicts and minutes).
   * - Probe of the first layout review: an edge dummy removed
     - A ``bg_npn8`` with one edge dummy removed passed the kit's DRC and LVS in ``signoff run``, because LVS merges the shorted dummies.
     - high
     - The layout check places the units of each matched group on the grid of their centres and fails on an empty site and on a named end that holds no dummy.
     - ``tests/test_check.py::test_removed_dummy_fails`` (an edge and a corner dummy of the built ``bg_npn8``, the top dummy row of ``bg_res`` one unit short); fault ``dummy`` in ``signoff run``.
   * - Probe of the first layout review: a 1.5 um gap in the ring
     - A ``bg_npn8`` with a 1.5 um gap cut through the left side of its ring passed the kit's DRC and LVS in ``signoff run``.
     - high
     - The layout check fails a group whose tap diffusion or Metal1 is not a closed loop around it, reports each opening along the ring, and fails a closed ring without contacts on a side, of the other kind or on another net.
     - ``tests/test_check.py`` (gap, two gaps of unequal size in both orders, contacts, kind, net); fault ``guard_ring`` in ``signoff run``.
   * - L1 The startup's resistors are rhigh
     - ``bg_start`` holds 73 rhigh units, and a resistor primitive that drew rppd only would fail its LVS on the device model.
     - high
     - ``resistor_array`` and ``resistor_netlist`` take the unit device (``rppd`` or ``rhigh``), ``pcell`` places both with their ranges read from the kit, and anything else is refused. ``bg_start`` and its diode are not drawn yet (order of work, step 6).
     - Tests in ``tests/test_resistor.py``: a small rhigh array is drawn and read back, each body found as rhigh with its size, and a device name other than rppd or rhigh is refused.
   * - L2 A pMOS well fixed to the supply
     - opamp2's input pair has its body on the tail, so a ``mos`` that tied every NWell to VDD would fail LVS on the body terminal.
     - high
     - ``mos_array`` and ``mos_netlist`` take the well's net (``well_net``), and the ntap ring, the NWell and every pMOS body sit on it. The dummies go to their own source rail (``dummy_net``).
     - ``tests/test_mos.py::test_well_and_ring_sit_on_the_tail_of_a_pair`` reads the body of every unit of a pMOS pair drawn with its well on TAIL back from the GDS as TAIL, with TAIL labelled on the ring and no VDD pin; ``test_every_unit_reads_back_as_its_pattern_places_it`` does the same for an nMOS pair and a pMOS mirror on VDD. The library's example ``pmos_pair`` (opamp2's 10/8 um pair, well on TAIL) passes DRC and LVS with its bodies on TAIL in ``signoff run signoff/sg13prims.toml``, and ``tests/test_check.py::test_pair_with_its_well_on_the_tail`` fails it against an intent whose ring is on VDD.
   * - L4 Resistor sizes measured twice
     - Holding each extracted resistor to its unit count needs a parser of the extracted netlist and repeats what LVS judges.
     - low
     - LVS with sizes judges the extracted ``bg_res`` (747 devices, w and l of every unit), and the one-point comparison of ``bg_res`` is the signed centroid of R1 read back from the GDS, which ``signoff`` does not compute.
     - ``signoff run signoff/bandgap.toml`` (``lvs`` of ``bg_res``); ``tests/test_bg_res.py::test_r1_offset_read_from_the_drawn_cell``.
   * - N4 A dummy rule that fails a two-row bank
     - A check that wants a dummy at each end of each row and column fails a MOS bank of two rows with row-end dummies, so a clean bank could not pass.
     - medium
     - Each group of an intent file names its dummy ends (``row_ends``, ``column_ends`` or ``border``), and an entry that names no dummies or no ring is refused.
     - ``tests/test_check.py::test_row_ends_group``: a drawn rppd group of two rows with row-end dummies passes as ``row_ends``, fails as ``border``, and fails with one row-end dummy removed; ``test_garbled_intent_fails`` refuses an entry with no dummies and one with no ring. The bank ``bg_pmirror``, two rows of twelve with row-end dummies, passes as ``row_ends`` and fails as ``border`` and with the end dummy of either row removed (``test_clean_cells_pass``, ``test_bank_read_as_bordered_fails_on_its_units``, ``test_removed_dummy_fails``).
   * - N5 One-point comparisons that compare the pattern with itself
     - A centroid error computed from the pattern is unchanged when the pattern is read upside down, and nothing compared the drawn GDS with it.
     - medium
     - R1's units are read back from the built ``bg_res`` through its chain's nets (``read_units`` and ``read_chains``), and its signed centroid against the centre of every unit body is held to (0, +1/17) pitches typed into the test from the pattern. R1's centre unit trades places with the Rc unit above it so that this offset is not zero.
     - ``tests/test_bg_res.py``: the drawn cell meets the typed offset within 0.005 pitches, and the same reading fails with the bodies mirrored upside down and with the middle row one site off. For the ring, ``tests/test_check.py::test_ring_gap_is_read_on_the_diffusion_along_its_side`` cuts the ring of the built ``bg_npn8`` by 1.5 um in its diffusion, 2.1 um in Metal1 and 2.6 um in its contacts, and holds the check's widest diffusion gap to 1.5 um within 5 nm, with Metal1's 2.1 um reported apart, so a gap read on the wrong layer or across the side (0.6 um) fails.
   * - C1 A short form that its own checks refuse
     - ``tempco`` at 5 °C steps: the branch check allows a 50 uV bend between neighbouring points, and the bend of a smooth curve grows with the square of the step, so a working sweep printed no figure at every corner. ``dc`` and ``tempco`` read points by index at the full step, and way 2 of ``attempts.py`` moves Vref by 0.10 mV at tt, the whole bound of the forms' comparison.
     - high
     - The bend bound of the temperature sweep is rendered from each form's step (50 uV times the square of the step over 0.25 °C), the index of −40 °C follows from the form's start and step, and ``render.py`` refuses a step that does not land on −40 °C and 125 °C. No coarser temperature sweep was both cheaper and free of stops at every corner (block description, Forms of the benches), so the short form keeps the full form's sweep, and ``dc`` keeps its 10 mV step and its index. ``forms.py`` compares two runs only where both ended in the same way, and prints both ways where they differ.
     - ``tests/test_branch.py::test_the_bound_of_the_temperature_sweep_follows_its_step`` (just past and just inside the bound of each form); ``tests/test_render.py::test_the_temperature_sweep_lands_on_both_ends``; ``tests/test_forms.py`` (ways that differ); the run of ``forms.py`` in the block description.
   * - C2 A tests budget below its floor
     - pytest took 10.7 min in one process, so at least 5.35 min on two cores even with perfect scaling, and setup and the hand analysis took 3.4 min more, against a part budget of 5. Four comparisons took 11 of pytest's 12 minutes.
     - medium
     - ``make test`` runs pytest on every core (pytest-xdist, work stealing), cells and runs that several tests read are built once across the workers under a lock, and the part is budgeted at 8 min. The four comparisons keep their point and tolerance, run the short form of their benches at tt, overlap their runs, and the tone bench runs 12 ms in place of 30 ms. The operating points of the short form lost the 20 s that the self-heating nodesets cost in each, which is most of what the comparisons saved.
     - The part minutes that ``.ci/run`` prints against its budget; the slowest tests before and after in the closing note of the repair.
