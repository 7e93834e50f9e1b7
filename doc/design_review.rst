Design review
=============

The architecture plan was reviewed before any design work, by reading and hand calculation from the kit's model cards.
A second reading of the plan against the specification added DR8 and DR9, and a review of the first landing, with its benches run at the crossings of the operating ranges, added DR10 to DR13. The review of the third landing, with the same crossings and three mode changes, added DR14 to DR20, and a review of the plan to draw every block added DR21 to DR24. The review of the fourth landing found two more cases, listed after DR24 as P1 and P2.
Each line gives the failing case, its severity, the fix taken into the design, and the bench figure or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ss_cold the zero-VGS leakage that charges each branch of vref_5t is about 220 times smaller than at tt, so the reference could take several milliseconds to start after the supply ramp.
     - fatal
     - The zero-VGS devices and the diode sit near the minimum L of 0.35 um, VREF's capacitance is kept small, and a start-up kick from bias_gen holds the reference's nodes at or just above their final values while KICK is high. The sequencer keeps KICK through reset and the first 6 cycles of WAIT.
     - ``vref_ramp.t_vref_ms`` at ss_cold, run before the rest was sized; ``system.t_vref_ms`` and ``system.t_ready_ms`` (rows startup_ref and startup) at every corner.
   * - DR2
     - The search keeps a bit while DIG is high, so it stops with the offset in (0, step]. The comparator also decides at the digitizer's trip rather than at MID, which adds (Vtrip - MID)/A of the same sign. At ff_hot the worst of 20 runs reached 1.56 to 1.81 mV against 1.5 mV.
     - serious
     - One unit current, switched in only while CAL is high, moves the comparator's view by half a step, so the residual is centred. The output buffer's gain is at least 80 dB for OUT from 0.5 to 1.3 V, and the budget carries a trim DNL line.
     - ``offset.cal_mv`` (row offset_cal) in 20 runs at every corner, with ``offset.trim`` and the comparator's decision level ``offset.decision_mv`` printed beside it.
   * - DR3
     - With the output pair's bulk on its source, its VSG at ff_hot falls near zero and its VSD at code 8 goes negative, so the follower error reaches several LSB at low codes.
     - fatal
     - The pair's n-well goes to VDD. Two operating-point checks replace the headroom rule, and the first stage alone must give a loop gain of 60 at code 8.
     - ``inl.pair_vsd_v``, ``inl.tail_vsd_v`` and ``inl.loop_gain_8`` at every corner (row inl), and the crossing runs of ``make crossings``.
   * - DR4
     - The feedback paths of both buffers were inside their subcircuits, so no bench could break the loop to measure it.
     - serious
     - refbuf and outbuf each have an FB port, tied to their outputs in the top level, and the loop benches insert the probe between output and FB.
     - ``loop_ref.pm_deg`` and ``loop_out.pm_deg`` (rows pm_refbuf and pm_outbuf) at every corner.
   * - DR5
     - VREF, and with it the span, moves by about 15% over process, which the output and headroom ranges and a fixed 0.45 V mid tap in the offset bench did not allow for.
     - serious
     - The span is 0.9 V at tt and follows VREF elsewhere (0.76 to 1.04 V). Ranges carry 1.04 V, and the offset bench takes MID from the reference and refbuf through a two-resistor res_high_po string of the real total resistance.
     - ``inl.vtop_v`` and ``tc.vtop_v``; row tc_fullscale at every corner and supply; the offset bench's own MID.
   * - DR6
     - The reference current was budgeted per branch at ss_cold, which over the 20,000-fold spread of zero-VGS current to ff_hot contradicted the 20 uA total.
     - minor
     - The reference is budgeted at 0.1 uA or less at tt, and start-up rests on the kick, not on current.
     - ``system.iref_na`` at every corner; ``system.iq_ua`` (row supply_current) at tt.
   * - DR7
     - The CPU budget left out the reruns of planted faults, which brought CI near its time limit on two cores.
     - minor
     - At most one planted fault sits on a 60-sample row. An INL or offset sample takes 20 s or less, a system run 6 minutes or less.
     - CI's own time, recorded in the README.
   * - DR8
     - The system bench took the final value of OUT and VREF from a short hold of code 240 just past 2 ms. A reference still drifting at ss_cold would then pass startup and startup_ref against a value that it had not reached.
     - serious
     - The code-240 hold lasts to 2.2 ms, and both start-up times are measured against final values that are proven settled. An operating point of a second deck served first, and DR11 replaced it with the end of the same run.
     - ``system.t_vref_ms``, ``system.t_ready_ms``, with ``system.vref_final_v`` and ``system.out_final_v`` printed beside them.
   * - DR9
     - The INL row binds the extracted string, but nothing in the plan put the extracted dac_core into the inl bench, so the row could pass on the schematic string alone.
     - serious
     - Once dac_core is drawn, its layout key goes into the models configuration, so the inl bench simulates the extracted netlist with resistor mismatch active, and signoff fails the row if that netlist is missing.
     - Row inl on the extracted core, with dac_core's ``layout`` key in the models configuration and its own configuration of kind analog (row core_inl, DRC, LVS, extraction).
   * - DR10
     - At fs, 1.98 V, 70 C with low R and C the output buffer's pair kept only 0.102 V of VSD at code 8 (3.5 UT), its loop gain there fell to about 10, and INL reached 0.514 LSB in one of three runs. The kit's fs set lowers the pfet_01v8_lvt threshold more than ff does while it raises the nfet_01v8_lvt one, so the pair's VSG falls while its drains rise.
     - fatal
     - The first-stage load went to W 80 L 4 and the output device to W 432 L 1, which lowers both drains, and the pair to L 8, which raises its VSG. The case is a corner of the project's own configuration (fs_hot), where every row without its own corners runs too.
     - Row inl_fs_hot (20 runs) and row pair_headroom (``inl.pair_vsd_ut`` at least 5 at every corner, 20 runs); ``inl.loop_gain_8`` printed; the crossing runs of ``make crossings``.
   * - DR11
     - The system bench took its final VREF and OUT from a second deck, whose netlist differs from the transient's, so under mismatch it drew other devices and read start-up as not settled in 2 of 3 runs at the crossings.
     - serious
     - The final values, VTOP and the reference current come from the last 20 us of the code-240 hold of the same run. The change of VREF and OUT over the 300 us before narrows each start-up band.
     - Rows startup_mismatch and startup_ref_mismatch (3 runs at tt), rows final_out_drift and final_vref_drift at every corner.
   * - DR12
     - An INL sample took 86 CPU-seconds on average, two thirds of the CI's CPU, and the extracted core, the fs_hot row and the model's runs all add INL runs.
     - serious
     - The staircase keeps its ascending order with 100 ns code edges, a larger truncation tolerance and a longer hold of the lowest codes. The same run compares the staircase with operating points at code 128, after its largest step, and at code 9. The 40 s budget is still missed on the extracted core, which the pending list records with its attempts.
     - Rows stair_code128 and stair_code9 (within 50 uV in every run); the CI's time and CPU-minutes in the README.
   * - DR13
     - The output buffer's phase margin was 59.4 degrees at ff_hot and 57.7 to 58.4 degrees at hot crossings, the thinnest binding margin.
     - minor
     - The Miller capacitor went from about 4 pF to about 6 pF. loop_out gives 74.5 degrees or more at every corner and crossing, with the code step settled within 10.6 us and the calibrated offset within 0.77 mV.
     - Row pm_outbuf at every corner, and loop_out at the crossings.
   * - DR14
     - The reference held the thinnest binding margins: full-scale TC 226.6 ppm/C at fs, 1.62 V against 250, line regulation 0.92 %/V at fs_hot and 0.70 %/V at ff_hot against the stretch row's 0.5 %/V, and the sf process never in a gated TC run.
     - serious
     - vref_5t was resized within its topology (ten zero-VGS units, cascode and xm1 at 20/0.35, xm2 at 8/0.4, nineteen diode units, the kick into n1), for at most 163.5 ppm/C and 0.443 %/V over the five corners and the crossings. The corner sf_cold is in the project's configuration.
     - Rows tc_margin (``tc.tc_ppm`` at most 200 at 1.62, 1.8 and 1.98 V) and line_reg_margin (``linereg.lr_pct_per_v`` at most 0.5) at every corner, sf_cold among them; tc and linereg in ``make crossings``.
   * - DR15
     - The plan's cap on the reference current at the fast corner would have starved sf, 0 C, where after KICK falls the reference's own current alone settles VREF. 9 pA there means about 2.4 ms of start-up.
     - fatal as first written
     - The current is printed at every corner with no cap, and held at or above its 34.7 pA at sf_cold before the resize (54.8 pA after). Line regulation comes from the loop's devices, not from less current.
     - Rows vref_startup (``vref_ramp.t_vref_ms`` at most 1.0 ms), vref_range (0.45 to 0.72 V) and reference_current (``vref_ramp.iref_na``) at every corner.
   * - DR16
     - The system bench saved and summed device currents inside the reference (``@m.xdut...``), which an extracted reference would rename, so every row of the bench would stop.
     - serious
     - The system bench probes no device inside a block. The reference current comes from its own supply source in ``vref_ramp``, at every corner.
     - The system bench as run in CI (``benches/system/system_tran.sp`` saves nodes and bench sources only); row reference_current.
   * - DR17
     - The inl, offset and system decks hold the whole chain, so each drawn block's extraction multiplies the INL bench's cost, which is most of CI's CPU.
     - serious
     - An INL sample's CPU and the whole CI's time and CPU are recorded before and after each change that reaches every bench, the sf_cold corner and the power-down devices among them.
     - The README's CI record.
   * - DR18
     - Power-down added after refbuf and outbuf are drawn would mean drawing both again, and a reference kept on through PD would have been thrown off by refbuf's pair.
     - serious
     - Every block has its PD devices at schematic level: a header and clamps in vref_5t, pull-ups and pull-downs that turn off bias_gen, refbuf and outbuf with bias_gen's start-up kept armed, OUT pulled to VSS, the digitizer's enable gated. cal_ctrl drops READY at once on PD, holds KICK high, keeps TRIM, and closes the loop on wake without a new search.
     - Rows pd_current (at most 50 nA at tt), pd_current_corners, pd_out, pd_ready_drop, wake (at most 2 ms), wake_trim and wake_codes from the system bench at every corner; the logic bench's PD cases and the reset test; fault cal_ctrl_wake_search.
   * - DR19
     - ``make main`` ran the nominal whole circuit and its three mismatch samples, four whole-circuit runs.
     - minor
     - ``make main`` runs the nominal whole circuit at tt once. The samples stay in CI.
     - The Makefile's main target.
   * - DR20
     - loop_ref read 63.0 degrees at sf, 1.98 V, 70 C with low R and C in one of three mismatch runs.
     - minor
     - About 100 kohm in series with refbuf's Miller capacitor adds a left-half-plane zero near 2 MHz. loop_ref gives at least 82.9 degrees at the five corners and 78.9 degrees in three runs at sf_hot.
     - Row pm_refbuf_margin (``loop_ref.pm_deg`` at least 65) at every corner, and loop_ref at the crossings.
   * - DR21
     - The three outbuf faults patched its schematic only. With outbuf's layout key the models configuration simulates the extraction of an unchanged GDS and runs no LVS, so every row passes on the patched copy.
     - serious
     - Each outbuf fault patches ``layout/outbuf.py`` as well as ``ip/outbuf.sp``, and its entry rebuilds the layout (``build = "make layout"``), so the drawn block carries the slip.
     - The faults check of ``signoff/anistringdac.toml`` with outbuf drawn: rows pm_outbuf, pm_outbuf_margin and trim_step fail under the three faults.
   * - DR22
     - ``anistringdac_loops`` holds nine ideal wire-load capacitors, which the macro's LVS would refuse, and the reference's impedance at sf, 0 C lets 0.2 fF of strap coupling from a switching net move VREF by about VREF/256.
     - serious
     - For the macro of the drawn blocks: the top level carries no ideal element, the inter-block loads move into a bench include until the macro's extraction replaces them, the VREF strap is shielded, and the macro's configuration runs at tt, ss_cold and sf_cold.
     - Open: the macro is not built yet. Each block is drawn and signed off alone.
   * - DR23
     - A start-up row on the reference's own DC bench, with its kick released, would fail at sf, 0 C (about 1.8 ms on its own current), and a kicked run there needs bias_gen's IBN_KICK, which a block configuration may not replace by an ideal source.
     - serious
     - ``signoff/vref_5t.toml`` holds the DC rows (VREF's TC, line regulation and level). The start-up stays on the kicked ``vref_ramp`` bench of the models configuration, where bias_gen is present.
     - Row vref_startup at every corner with vref_5t and bias_gen drawn; ``vref_ramp`` at sf, 0 C, 1.98 V in ``make crossings``.
   * - DR24
     - A matching test that required each group's centroid on its partner's would fail on a correct layout (the diode units beside the zero-VGS units, refbuf's divider tapped five units from the top, single-device mirrors and trim units).
     - serious
     - The test names its partner sets: outbuf's pair and load and refbuf's pair in common centroid, the trim groups within one unit pitch of the array's centre, and unit identity, orientation, order and end dummies for the reference units, the divider, the mirrors and bias_gen's degeneration.
     - ``tests/test_matching.py`` in ``make test``, and the planted fault outbuf_pair_finger_swapped in ``signoff/outbuf.toml``, which that test catches.
   * - P1
     - With PD high the supply current was 462 nA at ff_hot and 200 nA at fs_hot, because the core's code inverters and outbuf's TRIM and CAL inverters, at L 0.15, held a PMOS off across the whole supply while the code and the trim are held.
     - serious
     - Those inverters are at L 0.5, widened to keep their edges, in the core's generator and layout script and in ``ip/outbuf.sp``, with the core signed off again.
     - Row pd_current_corners (``system.ipd_na`` at most 100 nA at every corner).
   * - P2
     - The reference settled within VREF/256 0.670 ms after the ramp at sf, 0 C, 1.62 V but 0.932 ms at 1.98 V. The kick ran through xm4, whose VSG fell by about 0.3 V at the release and pulled n2 below its final value, more at the higher supply.
     - serious
     - The kick goes into VREF through an NMOS switch, so xm4 carries only the reference's current and the loop settles during the kick.
     - Row vref_startup at every corner; ``vref_ramp`` at sf, 0 C, 1.98 V in ``make crossings`` (``doc/notes/crossings.md``).
   * - R1
     - An INL staircase in Gray order jumps 128 codes on CODE7 alone and reads the next code about 0.5 LSB short after 3.8 us, which a check at code 8 cannot see.
     - serious
     - The staircase keeps its ascending order, and the same run compares it with operating points at code 128, after its largest step, and at code 9.
     - Rows stair_code128 and stair_code9 at every corner, 20 runs each.
   * - R2
     - Row model_agree's band of 0.15 LSB passes a model that predicts zero or twice the truth, because one run's RMS INL is a few hundredths of an LSB.
     - serious
     - The model bench also prints the transistor RMS INL over the model's expected RMS INL, and a project row holds its mean over the 20 runs at tt within 0.75 to 1.33.
     - Row model_ratio (``model.inl_rms_ratio``) beside row model_agree.
   * - R3
     - 40 CPU-seconds for an INL sample at tt and 30 minutes on 8 cores still allow about 183 CPU-minutes, over 100 minutes on 2 cores.
     - serious
     - The mean INL sample at every corner and 180 CPU-minutes for the whole CI are the budgets, recorded with each full CI run.
     - The README's CI figures; the misses stand in the pending list with their attempts.
   * - R4
     - Halving the trim unit may still pass offset_cal, and no row bounds the trim step.
     - serious
     - A project row holds ``outbuf_cal.trim_step_mv`` within the plan's 0.6 to 1.0 mV at the three locked corners, and a planted fault types the trim units at half their length.
     - Row trim_step and fault outbuf_trim_unit_half_length (1.76 to 1.98 mV under the fault).
   * - R5
     - A project corner runs every locked row without its own corners list there too, which the plan denied.
     - minor
     - The plan's verification notes were corrected, and the fs_hot corner's runs are counted in the CPU budget.
     - The README's CI figures.
