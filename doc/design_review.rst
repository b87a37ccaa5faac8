Design review
=============

The plan was reviewed before any circuit existed, again when the re-wake hold, the layout and the mismatch run changed it, a third time for the robust start, the supply rejection, the input sag and the whole macro, and a fourth time on the extracted core. Findings R1 to R15 and R19 come from those readings; R16 to R18 belong to the 10 mA mode, which is not built, and are not listed. C1 to C15 were found by measurement and are kept here with the same columns.

Each row gives the failing case, its severity, the fix and the check that closes it, with the figure it gave on the current design. Rows and faults run in ``signoff run signoff/stringtrim_ldo.toml``, in the block configurations signoff/error_amp.toml, signoff/beta_ref.toml, signoff/trim_string.toml, signoff/pass_fet.toml and signoff/power_down.toml, or in the macro's configuration signoff/stringtrim_macro.toml. Review cases run with ``make review`` (configuration review/review.toml, outside CI). Unless a row says schematic or macro, a figure from signoff or from a run that names the quiet rail or the preset level (C14, C15) comes from the extracted blocks: all five drawn and extracted (capacitance only), wired by the top netlist. A figure from the extracted macro includes the wiring between blocks. The other figures of review cases and of the range crossings come from their runs on the previous netlist, the core extracted with pass_fet and power_down as schematics and estimated wire loads between blocks, and say so where they moved.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 20 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Closed by
     - Result
   * - R1
     - The class-AB sink runs at I_load/N, so gm2 and the crossover rise with load and the margin at 1 mA falls.
     - high
     - N = 40, idle near 5 uA, every pole budgeted at both loads.
     - Row phase_margin at every corner. Review cases classab (tt, schematic) and loop_gain at no load and 100 uA (tt).
     - Sink 3.66 to 30.8 uA and source 3.64 to 2.73 uA from no load to 1 mA (classab). Margin 58.9 degrees at no load (f_c 90 kHz) and 74.2 degrees at 100 uA (269 kHz). The worst row figure is 56.8 degrees (ss, 1 mA). See C6 for the spread under mismatch.
   * - R2
     - The pole budget could not give 45 degrees at ff 85 C with res low, and G_mid moves with the resistor corner.
     - high
     - Margin budgeted as a sum over every pole at its worst corner. Compensated FB divider.
     - Row phase_margin at ff and ss. Review cases poles (ss, ff).
     - Gate pole 3.39 MHz at ss and 2.51 MHz at ff. At 10 MHz the divider reads 1.50 dB (ss) and 0.37 dB (ff) over its DC ratio, with the amplifier input grounded for AC.
   * - R3
     - With a plain mirror, the first stage can't drive the sink when FB starts at 0 V.
     - high
     - Symmetrical first stage, output reaching within two Vdsat of VIN.
     - Row wake_sink of signoff/error_amp.toml (at least 125 uA) on the extracted amplifier. Row wakeup at every corner. Review case fb_sweep (tt, ss, ff, schematic).
     - Sink 137.3 uA at ss on the extracted amplifier with the cascoded first stage (signoff/error_amp.toml). fb_sweep on the schematic gives 240.7, 138.1 and 200.3 uA at tt, ss and ff. See C3.
   * - R4
     - The lag capacitor winds up during the wake slew and unwinds slowly.
     - high
     - A saturation detector holds the lag node near its idle level whenever an input device starves.
     - Row wakeup at every corner. Rows of the project's own wake_light_overshoot (at most 18 mV) and wake_light_settle (at most 10 us) at 10 uA at every corner. Review case wake_light at no load, 10 uA, 100 uA and 1 mA at every corner, cold and hot.
     - Worst wake at 1 mA 3.71, 5.88 and 3.07 us at tt, ss and ff. At 10 uA the wake overshoots 8.4, 9.1 and 9.1 mV and is within 1% after 2.1, 3.5 and 1.7 us (signoff run after C15). See C10 and C15 for the review case.
   * - R5
     - The reference start-up branch conducts in power-down.
     - medium
     - Start-up branch in series with an EN switch. Since C8 a latch sets it while EN is low and copies of the core clear it, so no branch conducts in power-down or once the core runs.
     - Row powerdown_current (ff). Row reference_startup at every corner. Review case startup_branch (tt, ss, ff, schematic).
     - Branch current 0.16 nA with EN low and 0.25 nA after start at ff, 85 C. Power-down current 16.3 nA at ff. See C8 for the start times.
   * - R6
     - A model with one G_mid can't match the transistors' undershoot.
     - medium
     - The model carries the class-AB law, sink and source tied to the idle current at balance and fitted at the idle and at the 1 mA sink, with its output conductance at GATE.
     - Row model_agreement (model bench, three load steps on the model and on the transistors) at every corner. ``make model`` for the wake and the phase margin.
     - Worst error 9.0%, 8.0% and 8.1% at tt, ss and ff (signoff run after C15), against 15% and the plan's 10%. Margins agree within 2.6 degrees, and the model's worst wake is 13 to 20% short (``make model`` after C15). See the note on the model.
   * - R7
     - Once error_amp is drawn, signoff simulates its extracted netlist, so a fault that patches only cells/error_amp.spice would change nothing there.
     - high
     - layout/error_amp.py takes each device's nets from cells/error_amp.spice, so a schematic patch reaches the drawn amplifier when the fault's build runs ``make gds``. The beta_ref and trim_string scripts draw their wiring by hand, so a fault there, like a slip in the drawing itself, patches the layout script.
     - Faults check of signoff/stringtrim_ldo.toml and signoff/error_amp.toml. ``make gds`` rather than ``make layout``, which would run the whole sign-off inside the fault's copy.
     - lag_hold_enables_swapped is caught by phase_margin (-11.5 to 1.7 degrees over the corners and loads). pair_dummy_gate_on_inn, a layout fault, is caught by lvs; it draws a dummy of the pair's own well at TAIL with its gate on INN. lag_floor_on_vr is caught by undershoot_mismatch (88.7 mV at ss, against 57.6 mV without it). replica_four_units patches pass_fet's schematic, which layout/pass_fet.py draws from (R11). Figures from the signoff run after C15.
   * - R8
     - A MIM drawn with its bottom plate on LAG fails LVS, since the netlist takes the top plate first.
     - medium
     - Top plate on LAG, met3 bottom plate on VSS, as the pin order says.
     - Check lvs of signoff/error_amp.toml.
     - LVS matches. The four lag MIM units extract as (LAG, VSS).
   * - R9
     - The undershoot's mismatch spread is seen only outside CI.
     - medium
     - A row of the project's own, load_step.undershoot_mv at most 80 mV at ss with 8 fixed-seed samples, and ``make mismatch`` with 30.
     - Row undershoot_mismatch in CI. ``make mismatch``.
     - Worst of 8 samples 57.6 mV (ss, sample 6). See the table below for 30.
   * - C1
     - A load step 5 to 50 us after a release finds the lag node wound down and undershoots about 140 mV.
     - high
     - An always-on follower floors the lag node about 0.17 V below idle. load_step adds returns 5 us and 30 us after a release.
     - Row undershoot at every corner. Review case release_returns (tt, ss) adds returns 60, 100 and 200 us after a release.
     - Worst undershoot 40.9, 45.1 and 37.8 mV at tt, ss and ff, from the return 5 us after a release. Returns 60 to 200 us after a release undershoot 27.3 mV at tt and 35.6 mV at ss, the same as from a settled 10 uA, with the lag node back at 0.493 and 0.536 V.
   * - C2
     - Re-wake after a 2 us sleep took 10.2 us at ss, because the lag node drained into the clamped amplifier output.
     - high
     - The lag node is held through a sleep by a transmission gate in series with R_lag.
     - Row wakeup, whose bench wakes from a long power-down and again after sleeps of 1, 2, 3, 5 and 10 us.
     - At ss the six wakes settle in 5.97, 0.55, 0.80, 1.90, 4.07 and 5.38 us. At tt the worst is 3.07 us and at ff 1.79 us, both from the long power-down.
   * - C3
     - The wake sink at ss was 119 uA against the 125 uA budget (row wake_sink).
     - medium
     - The limiting cascode xlimit goes from W 2 to W 3.
     - Row wake_sink of signoff/error_amp.toml.
     - 137.3 uA at ss. See the note on the wake sink at ss.
   * - C4
     - On the first extracted run the phase margin fell to 47.2 degrees at ff and 10 uA, because 7.4 fF from P and 3.1 fF from X to GATE are multiplied by the class-AB gain.
     - high
     - GATE column beside LAG, GATE track last in each channel with an empty track before it, and the source device beside the floating pair.
     - Row phase_margin at every corner.
     - 57.0 degrees worst (ff, 10 uA) after the layout change. With C6 and C7 as well the worst is 61.0 degrees (ss, 1 mA). See the note on GATE coupling.
   * - C5
     - The drawn FB net left the divider under-compensated, so a wake at no load overshot to 1.258 V at tt and the iq bench read an output still bleeding that overshoot.
     - medium
     - Shunt MIM from 15.5 to 13.5 um. The iq bench prints no figure unless its window has settled.
     - Rows quiescent_current and wakeup. Review case poles.
     - No-load wake peaks at 1.224 V and iq reads a settled window. The first wake at ss now takes 5.97 us, so the 4 us stretch row is missed there. See the note on divider compensation.
   * - C6
     - The first ``make mismatch`` run gave 30.0 degrees at tt and 10 uA in one of 30 samples, since a draw that starves xfp lets P swing several times as far as X and doubles the crossover.
     - high
     - xfn at a quarter of its replica's W/L (W 1 L 2 against W 4 L 2), so most of the floating current flows in xfp.
     - ``make mismatch``, loop_gain at both loads.
     - On the schematic at tt the worst of 30 samples went from 33.1 to 69.9 degrees. The record on the extracted core is in the table below. See the note on the floating pair split.
   * - C7
     - The next ``make mismatch`` run missed two rows at ss. 8 of 540 wakes took over 10 us (worst 12.8 us) and 4 of 90 samples rejected the ripple by less than 36 dB (worst 31.5 dB), largely in the same samples.
     - high
     - Six lag MIM units instead of nine, so the settling tail is shorter and the loop gain at 10 kHz higher. Open, the rows still miss on the extracted core.
     - ``make mismatch``, wakeup and psrr at ss.
     - On the schematic at ss the worst wake went from 13.6 to 8.55 us and the worst ripple rejection from 33.7 to 36.7 dB. On the extracted core they were still 12.9 us and 30.3 dB, and C9 and R13 closed them.
   * - C8
     - The reference did not start on a slow enable edge: a 200 us EN ramp at tt and ramps of 100 and 200 us at ff, -20 C never started, and a 20 us ramp at ff, 85 C started 52 us late. The start-up relied on the charge of a fast edge, which the hold device drained while ENB fell slowly.
     - high
     - A start-up latch set while EN is low and by a rising VIN while the core is off, cleared by copies of the core, with the injector in series with the EN switch. Cascodes on every mirror of the core and on its output. See the notes on the reference start and the latch.
     - Row reference_startup at every corner, whose bench now starts from EN edges of 10 ns, 100 us and 1 ms (the last with the input ripple) and VIN ramps of 100 us and 1 ms. Review cases startup at each process at -20 C and 85 C, startup_long_ramp (10 ms) and startup_sag.
     - Worst start 0.75, 0.84 and 0.69 us at tt, ss and ff. At -20 C and 85 C the worst case starts in 0.73 and 0.76 us (tt), 0.84 and 0.86 us (ss), 0.67 and 0.69 us (ff). The VIN ramps, 10 ms included, have settled by 0.86 to 0.94 V in. After a sag to 0 V the latch sets again and the bias settles by 0.85 to 1.19 V in.
   * - C9
     - The ripple rejection was flat from 100 Hz to 10 kHz at about 41 dB (tt), so an input-referred path and not the loop set it. xturn and xpush, whose drains follow VIN, put about 75 nA/V into X at ss, and the reference current moved 24%/V.
     - high
     - Cascodes on xturn, xpush and xfeedr, a matched cascode on the PMOS mirror diode, the input pair in its own well at TAIL. The reference moves 2.1%/V. See the notes on the first stage's supply rejection and the reference's supply sensitivity.
     - Row ripple_rejection at every corner, row ripple_rejection_mismatch (8 samples at ss), row bias_supply_sensitivity of signoff/beta_ref.toml, ``make mismatch`` psrr, ``make model`` for the sweep to 10 MHz.
     - 60.5, 53.6 and 56.5 dB at tt, ss and ff, worst of 8 samples at ss 50.7 dB (signoff run after C15). First stage 0.27, 0.30 and 0.50 mV/V at the input (schematic). Reference 2.07, 2.14 and 2.20 %/V (extracted beta_ref). At 1 MHz see C14.
   * - R10
     - In a dropout the lag node wound up where the detector could not see it, and the return from a sag to 1.2 V overshot 80 mV at tt and 88 mV at ff.
     - high
     - WAKE also rises when X asks the sink for three to seven times its full-load current, so the preset then holds the lag node at its preset level (since C15 that of a 13 uA sink). See the note on the lag wind-up in dropout.
     - Rows of the project's own, sag_overshoot (36 mV) and poweron_overshoot (12 mV) at every corner, bench sag.
     - Sag return 5.1, 18.0 and 23.7 mV at tt, ss and ff, worst of 1 mA and 10 uA. Power-on overshoot of a 1 ms ramp 0.64, 0.05 and 2.00 mV (signoff run after C15).
   * - R11
     - Once pass_fet is drawn, replica_four_units, which patches only its schematic, would no longer reach the simulation.
     - high
     - layout/pass_fet.py and layout/power_down.py take every device and its nets from the schematics, pass_fet its sizes too, and every circuit fault builds with ``make gds``.
     - Faults check of signoff/stringtrim_ldo.toml, and of signoff/pass_fet.toml, where the same patch runs against the cell's own ratio row.
     - replica_four_units draws four replica units at the array's centre, passes pass_fet's LVS, and is caught by wakeup at tt and ff (worst wake 13.5 us at ff) and by pass_ratio (7.94 to 8.26 against at least 25).
   * - R12
     - Nothing checks the loop with the top's wiring, where a few fF from GATE to FB cost about 3 degrees each.
     - high
     - The top cell keeps GATE and FB apart: GATE rises from the amplifier's column straight to pass_fet's end, and FB leaves the amplifier 25 um east of it and runs east to the string, so the two never run side by side and no VSS track was needed between them. A row of the project's own on the whole extracted macro, with FB opened at the input pair's gates.
     - Row macro_phase_margin of signoff/stringtrim_macro.toml at every corner, which prints the GATE-to-FB capacitance.
     - Margin on the extracted macro 66.6, 59.7 / 67.6, 56.6 / 63.6, 62.0 degrees at 10 uA and 1 mA at tt / ss / ff, within 0.7 degrees of the extracted blocks (after C15). GATE to FB 0.171 fF.
   * - R13
     - Under mismatch 6 of 180 wakes at ss took over 10 us (worst 12.9 us), because the preset's fixed step over idle left the lag node about 120 mV from its 1 mA level.
     - medium
     - The preset holds the lag node with a tenth-size copy of the sink fed a tenth of its full-load current, joined to it by an lvt switch. See the note on the preset level under mismatch.
     - Row of the project's own, wakeup_mismatch (8 samples at ss, at most 10 us). ``make mismatch`` wakeup, which prints the lag error where WAKE falls.
     - Worst of 8 samples at ss 6.80, 6.96 and 7.09 us at codes 0, 8 and 15 (signoff run after C15), 7.23 us over 30 samples (``make mismatch``). C15 moved the preset level since.
   * - R14
     - A slow EN edge could chatter on the input ripple.
     - medium
     - Not reproduced, no hysteresis added.
     - The startup bench's 1 ms EN edge carries the 30 mV input ripple.
     - Starts in 0.73, 0.76 and 0.46 us at tt, ss and ff with the ripple on.
   * - C10
     - After the changes of C8, C9, R10 and R13 and the redraw, a wake at no load peaks at 1.244 V at tt and one at 10 uA at 1.2436 V, over the 1.236 V of the output rows for about 7 us (11 uA bleeds 10 nF at 1.1 mV/us).
     - medium
     - The iq bench reads its window 500 us after the edge. The overshoot itself was first put down to the drawn X net's 41 fF, and C15 found and fixed its real cause. See the note on the no-load wake overshoot.
     - Rows wake_light_overshoot and wake_light_settle. Review case wake_light.
     - Closed by C15.
   * - C11
     - The first ``make mismatch`` with the start-up latch missed reference_startup in 15 of 90 samples, each on the 1 ms EN edge with ripple, printing 143 to 626 us. The open-loop amplifier load wound X up to the lag ceiling, and the WAKEB edge kicked IBIAS for about 10 ns.
     - medium
     - The startup bench holds FB 20 mV over VREF, so its amplifier load rests. The core current itself never moved. See the note on the startup bench's amplifier load.
     - Row reference_startup, ``make mismatch`` startup.
     - Worst start over 30 samples 0.80, 0.89 and 0.74 us at tt, ss and ff.
   * - C12
     - With every block extracted, the trim row's samples became new draws, and two at ss missed output_trimmed at 1.5 V and 1 mA (1.1786 and 1.1813 V). After the wake the output crept up for tens of microseconds with GATE and the lag node still, while FB stood up to 21 mV over its tap: one minimum nfet_01v8 of the tap tree reached megaohms in that draw.
     - high
     - Tap tree nfets as nfet_01v8_lvt at four times the minimum width. See the note on the tap tree at the slow corner.
     - Row output_trimmed (30 samples a corner). Row tree_resistance of signoff/trim_string.toml (at most 70 kOhm at ss, 1.45 V, 8 samples).
     - Output after trim 1.195 to 1.203, 1.194 to 1.204 and 1.193 to 1.202 V at tt, ss and ff (signoff run after C15). Tree at most 32.8 kOhm over 16 codes and 8 samples, of nfets alone since C14.
   * - C13
     - With the fast tree, the return from a sag to 1.2 V overshot 59.0 mV at ss and 1 mA. The preset's nfet switch was off through body effect at 1.2 V in, so the lag node wound up to 1.03 V, and FB no longer led VOUT as the slow tree had let it.
     - high
     - An lvt pfet beside the preset's switch makes it a transmission gate, and the feed-forward MIM grows to 19.5 um, so FB's fast ratio is about 0.57. See the note on the sag return.
     - Row sag_overshoot at every corner.
     - 19.3, 27.8 and 23.1 mV at tt, ss and ff then, and 5.1, 18.0 and 23.7 mV after C14 and C15, whose quiet rail lags VIN on the return. The 1 MHz rejection fell 3 to 4 dB then, which C14 traced and closed.
   * - R15
     - The tap tree reached megaohms at ss in held-out draws, so FB crept to its tap for tens of microseconds after a wake, and the capacitors fix FB's fast ratio while the code moves the resistive one.
     - high
     - The tree as in C12, of nfets alone since C14. Every wake and step row also runs at the ends of the trim range.
     - Row tree_resistance of signoff/trim_string.toml. Rows of the project's own wakeup_codes and undershoot_codes (codes 0 and 15) at every corner, wakeup_mismatch (8 samples at ss) at codes 0, 8 and 15. ``make mismatch`` wakeup at the three codes.
     - Worst wake 3.48 and 3.82 us at tt, 5.73 and 6.04 us at ss, 2.90 and 3.18 us at ff at codes 0 and 15, against 3.71, 5.88 and 3.07 us at code 8. Worst of 8 samples at ss 6.80, 6.96 and 7.09 us at codes 0, 8 and 15. Worst undershoot 50.4 mV (ss, code 15). At codes 0 and 15 the light-load wake peaks at most 9.6 mV and is within 1% after at most 3.7 us, and the rejection is at least 52.2 dB at 10 kHz and 33.8 dB at 1 MHz (``signoff sim signoff/stringtrim_ldo.toml wake_light psrr --at code=0,15``, corners, after C15). FB stands 0.03 mV from its tap 0.5 us after WAKE falls (the signoff run's wakeup deck at ss and code 15 rerun with FB and tap15 written out, first two wakes).
   * - R19
     - The tree's budget had taken the on-resistance at 1.5 V on the gates, where 1.45 V is the worst after the ripple.
     - medium
     - lvt switches at four times the minimum width, measured at 1.45 V.
     - Row tree_resistance at ss with 1.45 V on the gates.
     - 32.8 kOhm at worst against 70, with the tree of nfets alone (C14).
   * - C14
     - The rejection at 1 MHz was 23.7, 24.5 and 23.2 dB at tt, ss and ff against the plan's 30 dB. With FB opened for AC, FB carried 0.041 of the input ripple at tt and 1 MHz and VOUT 0.0138: the selected switches' gates sat on inverter outputs powered from VIN, and their channel capacitance carried the ripple into the tree. f_c is near 1.1 MHz at 1 mA, so the loop cannot take it out.
     - high
     - A tap tree of nfets alone, each pin buffered by two inverters on a quiet rail fed from VIN through 850 kOhm and held by 1.19 pF. See the note on the tap tree's gate ripple.
     - Row of the project's own ripple_rejection_1mhz (at least 30 dB at 1.5 V and 1 mA) at every corner. Row tree_resistance.
     - 37.1, 34.1 and 38.3 dB at tt, ss and ff. FB carries 0.0114 of the ripple at tt and 1 MHz with FB opened.
   * - C15
     - With the preset holding the lag node at its 1 mA level while WAKE was high, a wake at 10 uA kept the pass on for about 2 us after the output arrived and peaked 25.5 mV over its final level at tt, within 1% only after 16 us. At ss the copy's level also followed the 2 uA that X drove into it through the lag resistor.
     - high
     - The sink copy at W 6 rather than W 2, fed the same 4 uA, so the preset holds the level of a 13 uA sink, between the idle and the full load, and X's current moves it little. Four lag MIM units rather than six. A 1 mA wake now settles from below through the lag doublet, so the specification's 4 us stretch at ss is missed (pending). See the note on the light-load wake.
     - Rows wake_light_overshoot and wake_light_settle at every corner. Review case wake_light at no load, 10 uA, 100 uA and 1 mA at tt, ss, ff, tt at -20 and 85 C, ss at 85 C and ff at -20 C.
     - See the wake_light review table below.

Light-load wake
---------------

Review case wake_light after C15 (``make review``, extracted blocks): a wake from a long power-down at each load, overshoot over the final level in mV and time to 1% in us. The plan allows 18 mV and 10 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - No load
     - 10 uA
     - 100 uA
     - 1 mA
   * - tt
     - 8.9, 2.1
     - 8.4, 2.1
     - 4.9, 2.2
     - 0, 3.7
   * - ss
     - 9.7, 3.5
     - 9.1, 3.5
     - 4.4, 3.6
     - 0, 5.9
   * - ff
     - 9.5, 1.7
     - 9.1, 1.7
     - 6.2, 1.7
     - 0, 3.1
   * - tt, -20 C
     - 8.2, 2.1
     - 7.7, 2.1
     - 4.1, 2.1
     - 0, 3.5
   * - tt, 85 C
     - 9.6, 2.3
     - 9.1, 2.3
     - 5.8, 2.4
     - 0, 3.9
   * - ss, 85 C
     - 10.4, 3.3
     - 9.9, 3.3
     - 5.9, 3.4
     - 0, 5.5
   * - ff, -20 C
     - 7.5, 1.6
     - 7.1, 1.6
     - 4.0, 1.6
     - 0, 2.8

Range crossings
---------------

Each block's shortest bench ran once at the crossings that the specification's ranges allow, as review corners of review/review.toml, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Worst of the six wakes at 1 mA
     - Phase margin at 10 uA
     - Reference start
     - Trimmed output
   * - ff, 85 C, 1.5 V in, res low
     - 2.86 us
     - 67.8 degrees (f_c 200 kHz)
     - 0.72 us
     -
   * - ss, -20 C, 1.5 V in, res low
     - 3.42 us
     - 69.1 degrees (f_c 150 kHz)
     - 0.72 us
     - 1.198 to 1.202 V, code 7
   * - ff, 85 C, 1.9 V in, res high
     - 2.19 us
     - 68.9 degrees (f_c 208 kHz)
     - 0.83 us
     - 1.196 to 1.200 V, code 7

Power-down current at ff, 85 C and 1.5 V in is 15.1 nA. No block stopped working or missed a row at a crossing.

Mismatch
--------

``make mismatch`` (review/mismatch.toml, outside CI) ran 30 fixed-seed samples at each corner where a row applies, on the extracted blocks after C14 and C15, with the wakes at trim codes 0, 8 and 15. The sag bench is not in the record, since its three 1 ms runs would take about 5 hours of CPU over 90 samples; its rows run at the corners in CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Worst undershoot (mV)
     - 80
     - 60.1
     - 58.7
     - 55.0
   * - Worst of six wakes at 1 mA, codes 0, 8 and 15 (us)
     - 10
     - 4.58, 4.67, 4.74
     - 6.96, 7.10, 7.23
     - 3.97, 4.05, 4.13
   * - Lag error where WAKE falls (mV)
     - plan 50
     - -55.2 to -26.3
     - -55.3 to -31.5
     - -51.2 to -15.3
   * - Phase margin at 10 uA (degrees)
     - 45
     - 63.9
     - 62.5
     - 60.9
   * - Phase margin at 1 mA (degrees)
     - 45
     - 57.7
     - 52.6
     - 60.6
   * - Crossover at 10 uA (kHz)
     - none
     - 143 to 292
     - 80 to 192
     - 201 to 338
   * - Crossover at 1 mA (kHz)
     - none
     - 1021 to 1238
     - 996 to 1282
     - 975 to 1157
   * - Worst ripple rejection at 10 kHz (dB)
     - 36
     - 57.7
     - 50.7
     - 55.3
   * - Worst ripple rejection at 1 MHz (dB)
     - plan 30
     - 36.5
     - 32.8
     - 37.9
   * - Worst reference start (us)
     - 2
     - 0.80
     - 20 in one draw
     - 0.74
   * - Reference current (uA)
     - window 0.32 to 0.74
     - 0.428 to 0.549
     - 0.319 to 0.436
     - 0.594 to 0.722
   * - Worst quiescent current (uA)
     - 30 at tt
     - 14.9
     - 10.7
     - 20.3

Every row holds in every sample except the reference start in ss sample 23, where the startup bench's VIN-ramp instance settles its reference at 0.319 uA, under the window's floor, and the bench prints its failing 20 us. The reference starts. The window holds the corners and the spread with little margin at either end, and the miss stays in signoff/pending. The worst wake, 7.23 us at ss and code 15, keeps 28% of margin, and codes 0 and 15 move the worst wake by under 0.3 us against code 8. Since C15 every 1 mA wake releases with the lag node 15 to 55 mV under its 1 mA level, by design, and 67 of 1620 wakes pass the plan's 50 mV (pending list). The rejection at 1 MHz holds the plan's 30 dB in every sample.

Open points
-----------

- A 1 mA wake settles its last few mV from below through the lag doublet (C15), so the specification's 4 us stretch at ss is missed (5.88 us at the corner, 7.23 us in the worst sample) and the lag error passes the plan's 50 mV in 67 of 1620 wakes.
- The reference current leaves its window in 1 of 90 draws at ss (0.319 uA against 0.32).
- The floor follower's planted fault is caught with 8.7 mV to spare (88.7 mV against 80 mV).
- The model's wake time is 13 to 20% short, and its ripple paths hold only below about 30 kHz (see the note on the model and the datasheet).
- The pass-to-replica ratio is 29 to 43 rather than 40 (see the note on the pass ratio).
