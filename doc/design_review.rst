Design review
=============

The plan was reviewed before the circuit was designed, by reading and hand calculation only. Ten findings (R1 to R10) came from that review and a second review of the plan added three cases (P1 to P3). The table keeps each finding with its failing case, its severity, what the design does about it and the bench or run that shows it. "Run" means a `signoff sim` run of the named bench on the schematic at the named corner; figures are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix in the design
     - covered by
   * - R1
     - Both boosters on one source node have no operating point at slow_cold, 1.6 V: booster A needs the node below 0.77 V and booster B above 0.89 V, so neither conducts and the TCFC buffer is lost.
     - serious
     - Booster A (NMOS, V2 to SA) has its own 20 uA sink and Ct; boosters B and C (PMOS, SB to VFF and SB to V2) share a 10 uA source and Cb. SA sits near 0.15 V and SB near VIN - 0.2 V.
     - stability bench at every corner, both probes, worst unity crossing; loadstep bench
   * - R2
     - Booster A's charge beyond its bias leaves SA through Ct, so Ct = 4 pF with a gain of 1 gives 1.2 pC at 150 mV against the 4.5 to 6 pC that V2 needs.
     - serious
     - Ct = 12 pF. Drive A's coupled PMOS runs in weak inversion and multiplies its current on a large V1 drop, so GA rises while SA falls. The undershoot shows the bound still acts (see R3).
     - booster block testbench (`make booster`) prints booster_a_charge_pc at tt and slow_hot
   * - R3
     - VOUT falls 150 mV within 12.6 ns of the 0.2 mA/ns edge, and at 125 C the booster needs 215 mV of VGS swing for fifty times its bias.
     - serious
     - Booster A is 100 um wide at L = 0.5 um, in weak inversion at 10 uA, and its drive is AC coupled from V1 so its gate moves within the edge. The undershoot is not yet within the limit (see pending).
     - loadstep bench at slow_hot and slow_cold, both settings
   * - R4
     - An inverter biased at its trip point draws about 1000 times more at tt and 3.3 V than at slow_cold and 1.6 V, and its trip point moves about 1 V over the input range.
     - serious
     - Each drive is a mirror of the bias line (0.3 uA diode, 3 uA output) whose gate is coupled to V1 by 1 pF, loaded by a replica of its booster. Its current and output level follow the bias, not VIN.
     - quiescent bench; loadstep bench at every corner. A block bench of the drives alone is not written yet.
   * - R5
     - At fast_cold and 3.6 V, EN, RANGE and a grounded pass gate would put 3.6 V on oxides rated 3.3 V.
     - serious
     - The control block makes a logic domain between VL = max(0, VIN - 3.0 V) and VIN; pins enter through a PMOS whose gate sits on VL. A floor clamp (NMOS diode from VF to V2) keeps V2 within 3.0 V of VIN, and the weak pull-up's gate sits on VL.
     - stress bench at fast_cold (project row gate_stress), met at 3.25 V since EN low pulls VOUT only onto a follower near VL (see B5). The tap switches, which saw 3.61 V from gate to source while FB was near ground, have their select lines clamped below 3 V.
   * - R6
     - With IBIAS absent or late and EN high, V2 floats to 0.7 to 0.85 of VIN and the pass device lifts VOUT toward VIN.
     - serious
     - The V2 pull-up (PU, 1 mm) stays on until EN is high and the bias-valid detector sees the mirrored IBIAS; a weak always-on pull-up (PW) holds V2 otherwise. While PU is on, PDN turns on the pull-down from VOUT onto the follower near VL, CU holds PUB low while the logic has no supply, and CF cancels CP's ramp current into VOUT.
     - startup bench (project row bias_absent), not met since the floor near VL holds VOUT up to 0.9 V at 3.6 V (see signoff/pending)
   * - R7
     - The TCFC pole pair is lightly damped at no load, 100 pF and the 1.0 V setting with the first-cut gm values.
     - minor
     - gm2 about 140 uS from a pair against a replica level, gmt about 500 uS at 20 uA, Ct = Cm = 12 pF, and CP = 12 pF (see C1).
     - stability bench, iload 0 and 1e-4, cload 0 and 100 pF, gain margin printed
   * - R8
     - A gm ratio of 0.25 for 5 uA folding sinks does not fit at 1.6 V, and the error estimate grows to 13 mV.
     - minor
     - Sinks and load sources are degenerated with rppd (0.15 V and 0.09 V, less than planned because of headroom at 1.6 V), the pair is eight unit instances, the divider is twelve 2 x 154 um units.
     - error bench, 30 mismatch samples at four corners
   * - R9
     - The pair's sources sit at 0.5 V plus 0.88 V at slow_cold, leaving 70 to 90 mV for the tail.
     - minor
     - Pair in weak inversion (4 x 10u/2u a side) with its n-well on the common source. The load mirror also ran out of headroom at 1.6 V and was resized (see the failures document).
     - regulation bench at slow_cold and slow_hot
   * - R10
     - On the 20 to 0 mA edge nothing but stage 2 recharges V2, so the pass device stays on while the stage-2 pull-up slews.
     - minor
     - Booster C pulls V2 up and booster B drives the feed-forward NMOS on the same VOUT rise; Cb = 10 pF.
     - loadstep bench prints overshoot_mv and settling after both edges
   * - P1
     - The loop probed at FB shows 82 degrees of margin at 20 mA and 100 pF while the inner loop through Ct, booster A, V2 and the pass device crosses unity near 25 MHz with negative margin. This held in simulation: the first cut rang at 10 MHz after a load step.
     - serious
     - CP, a 12 pF local Miller capacitor from V2 to VOUT, and drive replicas that keep the drives' small-signal gain low. The stability bench probes FB and the VOUT connection feeding the divider, Cm, Ct and Cb, and reports the worst margin of both.
     - stability bench, both probes, every iload and cload of the row
   * - P2
     - A 3 uA drive cannot lift booster A's gate within 12 ns against booster A's gate-drain charge as V2 falls.
     - serious
     - Drive A's output device is a PMOS whose gate is coupled to V1, so its current rises exponentially with the V1 drop rather than being capped by its bias.
     - loadstep and sre benches
   * - P3
     - At ff, 125 C and 1.6 V stage 2's input level can pull V1 below what stage 1's NMOS side needs.
     - minor
     - Stage 2's input is a pair against a replica level VR = VGS + 0.15 V, so V1 tracks VR rather than a bare VGS. Runs of the regulation bench and of the error bench without mismatch at ff, 125 C (1.6 V and 3.6 V) and at ss, -40 C, 3.6 V held the error within 0.4 mV at 1.6 V and 3.6 mV at 3.6 V (`signoff sim` outside CI, with those corners added to a scratch copy of the configuration).
     - regulation and error benches at ff, 125 C, 1.6 V, run by hand outside CI; no row there is in the configuration yet, because a corner added to it would apply to every row

First schematic
---------------

The schematic as first brought up was reviewed from its netlists and from probed load-step waveforms at tt and slow_hot. Ten findings (B1 to B10) came from that review. "Extracted" means the run used the drawn core's extraction in place of bias, stage1 and stage2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix in the design
     - covered by
   * - B1
     - slow_hot, 1.2 V, 0 to 20 mA in 100 ns: booster A's charge is bounded by Ct, SA meets V2 and VOUT falls 267 mV.
     - serious
     - Not fixed. The charge budget (V2 charge budget document) shows V2 completes its travel within the edge at every corner, so the loss is in the first tens of nanoseconds. The attempts are summarised with the undershoot row in the pending list and kept as attempt records, among them three changes of drive A that each made it worse. The model's card, scaled by ``make reach``, finds no drive gain or booster size that reaches 150 mV at slow_hot within the 0.96 V of gate swing that VIN = 1.6 V leaves booster A (Behavioural model, section Reach of the undershoot row). The undershoot row stays unmet.
     - loadstep at every corner, extracted; `make booster` for the budget; `make reach` for the model's sensitivities
   * - B2
     - Settling was read against the end of a clipped record, so a slow tail passed.
     - serious
     - Each edge is followed by 21 us, the final value is the mean of the last microsecond, which must be flat within 1 mV or the run fails. A measurement test with a slow tail covers the change. The settling row itself is not met.
     - settling row; tests/measure.test.tcl
   * - B3
     - On a falling VIN drive A's gate PGA lagged above VIN, booster A starved and the regulator lost VOUT (VOUT below ground at 20 mA in the first line-transient run).
     - serious
     - A supply-slope sink (DAK, 4 pF from VIN, into DAV on PGA) draws what CA would otherwise take from V1, with a clamp and a bleed on its node. The collapse is gone. The line_transient row is not met (deviations of 65 to 142 mV).
     - line_transient row, every corner, 0 and 20 mA, both settings
   * - B4
     - The 20 to 0 mA release took VOUT 280 to 370 mV above its setting.
     - serious
     - A release path in stage 2 (RC, RD, RS, RL, RM, RU, RV): a VOUT rise past a dead zone sets a current in RM that RU and RV copy 40 and 20 times onto V2 and VFF. The overshoot row is met except at slow_hot.
     - overshoot row, every corner, both settings
   * - B5
     - With EN low at 3.6 V the pass device held 3.6 V from gate to drain, and booster A (L = 0.5 um) carried pulses at VDS near 2.9 V.
     - serious
     - EN low pulls VOUT only to a level near VL (PD into the LF follower), booster A is 0.6 um long, and the stress measurement counts gate to bulk while no channel is formed and the rated length. The bias_absent row now conflicts with the oxide limit at high VIN (see signoff/pending).
     - gate_stress row at fast_cold; tests/stress.test.tcl
   * - B6
     - Cm, Ct, CP and Cb exceeded the 5,625 um2 MIM limit.
     - serious
     - Each is two equal units, repeated as instances. The drawn core passes DRC.
     - drc of signoff/ldo_core.toml
   * - B7
     - loadstep probed booster A's device current, which an extraction renames.
     - minor
     - The charge figure moved to the booster block bench (schematic only), integrated over the edge; loadstep probes only VOUT.
     - loadstep on the extracted core; `make booster`
   * - B8
     - The AC benches trusted an operating point from the transient fallback.
     - minor
     - stability and psr print the operating VOUT, judged by stability_operating_point and psr_operating_point (within 15 mV).
     - those rows at every corner
   * - B9
     - -12.2 mV with 30 samples left little margin for the extracted core's offset.
     - minor
     - A 200-sample run at tt and fast_hot outside CI (`make accuracy`), recorded in the accuracy document.
     - untrimmed_error rows; core_untrimmed_error on the extracted core
   * - B10
     - Each picofarad on V2 costs about 17 mV of undershoot at slow_hot.
     - minor
     - V2 stays on its own tracks in the core, joined by a metal4 jumper next to the row ends, and leaves the core as a port. Its capacitance is in the extracted netlist that every row runs on.
     - loadstep on the extracted core

Changed loop
------------

The change to the loop (a release path, an undershoot detector and a DC path on drive A's gate) was reviewed before it was built, by a reviewer who had not taken part in it and who worked concrete cases through the plan. Seven findings came back.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - resolution
     - covered by
   * - F1
     - The proposed undershoot detector leaves the undershoot above 150 mV at slow_hot.
     - serious
     - Confirmed in simulation. The detector was dropped and the undershoot row stays pending with its attempts.
     - loadstep, extracted
   * - F2
     - The release path's PMOS gates reach 3.55 V, and two devices of the detector see 3.6 V and 3.66 V from gate to drain at 3.6 V.
     - serious
     - The detector is gone. The release path's gate node D4 is now the drain of a PMOS diode (RM), so it stays one VSG below VIN.
     - gate_stress at fast_cold
   * - F3
     - The release path stays on for 65 to 94 ns and fights booster A.
     - serious
     - Confirmed: a trial with a switching (current-source loaded) D4 rang at about 30 MHz and dipped 250 mV below the setting after the release at tt. D4 is now loaded by RM, so the pull-up is proportional to RS's excess current.
     - loadstep (overshoot and settling after the release)
   * - F4
     - D4 has no defined level while the bias is cut.
     - minor
     - The bias stays on while EN is low. With IBIAS absent RS carries no current and RM holds D4 near VIN, so RU and RV stay off.
     - startup (bias absent and late)
   * - F5
     - While disabled, the VL level cannot hold VOUT up against a load, so the pass device's gate-drain limit depends on the load.
     - minor
     - Not closed. The LF follower supplies the divider's current; a load drawn while EN is low must not pull VOUT below VIN - 3.3 V. Its capacity was not characterised.
     - gate_stress covers the divider load only
   * - F6
     - The dead-zone ratios are thin against mismatch.
     - serious
     - Confirmed: with a 1.33 ratio the error bench read -181 to 83 mV at tt (30 samples), because mismatch turned RU on during power-up. The ratio is now 1.5 with two-unit references (RF, RD).
     - core_untrimmed_error, 30 samples, extracted
   * - F7
     - PGA's 0.3 uA DC path cannot follow a 0.2 V/us VIN fall.
     - serious
     - Confirmed: VOUT collapsed on the first line-transient run. Fixed by the supply-slope sink (see B3).
     - line_transient

Drawn core and model
--------------------

The drawn core and the model were reviewed from their netlists, probed load-step, line-step and disabled-state waveforms on the schematic core, and trials on copies (findings C1 to C17). The changes were built on the schematic one bench at a time and are covered by the rows below; figures are in the README's results table, marked schematic or extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix in the design
     - covered by
   * - C1
     - slow_hot, 1.2 V, 0 to 20 mA in 100 ns: 280 mV. Drive A moved GA only 11 mV in 8 ns, and booster A sat in triode after 25 ns with 20 uA of sink left.
     - serious
     - Drive A four times faster at the same rest level (DAD 4u/0.5u, DAP x40 at 11.5 uA, DAL x4, RA 60 kOhm with RAK beside it). A bounded pull-down on V2 from VOUT's fall (pulldown block), CP cut to 8.2 pF, and a capped hot standing current on VOUT (standing block). No excess sink on SA, which fired on a VIN ramp. Schematic: 139 mV at slow_hot, 106 mV at tt.
     - undershoot row at every corner, both settings, extracted
   * - C2
     - An ideal 1 mA pulse on V2 helps only if it starts within about 8 ns of the edge; an unbounded detector oscillated.
     - serious
     - The pull-down fires about 80 mV below VOUT's level of the last microsecond (its common-gate sensor on 4 pF holds its level), within a few nanoseconds, and is bounded at about 0.4 mA at every supply (UOL limits its drive to 20 uA, UN is x20). UN at x40 rang the loop inside the step (+200 mV), x20 halves that.
     - loadstep and small_step_ringing rows at every corner; the model bench's block run of the pull-down
   * - C3
     - Settling 7.2 us at slow_hot: stage 1 winds up while V2 crawls back.
     - serious
     - The pull-down ends the crawl within the edge. Schematic: 1.1 us at slow_hot, 0.75 us at tt.
     - settling row, both edges, every corner
   * - C4
     - The release had 30 to 40 uA of pull-up in its first 40 ns, against about 140 uA needed.
     - serious
     - A release pull-up (release block) that senses VOUT's level through 6 pF, against a dead zone of 1.6 times its rest current, and drives V2 (x8, up to 0.3 mA) and VFF (x4). It is held off while stage 1 is wound down (LW on V1), so it cannot act as a soft start. The overshoot row is not met at slow_hot; three attempts are recorded.
     - overshoot row, every corner, both settings; doc/attempts
   * - C5
     - EN low with the bias present: booster C conducted from V2 into SB and the supply drew 302 uA.
     - serious
     - PG lifts GB to VIN while PU holds V2, and PK holds GA at ground, so boosters A, B and C are off.
     - disabled_current row at every corner
   * - C6
     - gate_stress ran only at fast_cold and never with a load while EN was low; 3.39 to 3.48 V at 3.6 V and 27 or 125 C.
     - serious
     - While disabled, V2 is clamped about 3.1 V above VOUT (chain C1 to C3, switched by CZ), and PU is off above about 2 V of VIN. The stress bench has a disabled segment with a 0 to 20 mA load.
     - gate_stress at fast_cold and gate_stress_typical at tt, 3.6 V, 27 and 125 C
   * - C7
     - Recovery from dropout: VOUT to 1.366 V at slow_hot, 20 mA, and 1.587 V at tt, because V1 winds down and slews back slowly.
     - serious
     - The hold block: a V2-floor detector and a pass-device VSD sense switch a clamp onto V1 only in dropout.
     - dropout_recovery row at every corner, 0, 1 and 20 mA, both settings; not met on the 1.0 V setting (pending)
   * - C8
     - XNSA, XN2T, XPSB, XNS1 and XNS2 sit in triode.
     - minor
     - XNSA (14u/4u, 10 uA) and XPSB (6u/4u, 3 uA) were re-sized with the new booster currents. XN2T, XNS1 and XNS2 are unchanged and not re-checked.
     - not covered by a run yet (pending)
   * - C9
     - The tap switches (L = 0.5 um) reached 3.07 V from gate to drain.
     - minor
     - L = 0.6 um.
     - gate_stress rows
   * - C10
     - With C5 fixed, VOUT sat at 0.8 to 1.04 V while disabled.
     - minor
     - PD pulls VOUT toward ground while disabled; VOUT reads 0.3 to 4.2 mV in the startup bench's disabled copy.
     - startup bench (disabled_vout_mv)
   * - C11
     - gain_margin_db read -89.8 dB from a phase crossing at 250 Hz below the unity crossing.
     - minor
     - The gain margin is taken at phase crossings above the highest unity crossing, and at the one just below a unity crossing with a negative phase margin.
     - tests/measure.test.tcl (loop_peak, loop_worst_above_first and _last)
   * - C12
     - The core measured 238,870 um2, mostly empty.
     - minor
     - A floorplan of two device columns with the MIM array over the rows: 78,378 um2.
     - ldo_core.area_um2 in signoff/ldo_core.toml, README
   * - C13
     - Drive A's coupling puts CA dVIN/dt into V1 and lets PGA lag a rising VIN, so the line transient read 139 to 240 mV.
     - serious
     - CL (4 pF from VIN into stage 1's mirror node DL through CK) takes out of V1 what CA feeds in, and the ramp sensor (DAZ, DAM, DAN, DAO) feeds PGA the ramp current on a rising VIN, as DAV sinks it on a falling one. Schematic: 45 mV at slow_hot.
     - line_transient row at every corner, 0 and 20 mA, both settings
   * - C14
     - In the first 15 ns every device on the path is in weak inversion, so the rest currents at the hot corners set the dip.
     - serious
     - The standing block sinks 11 uA from VOUT at 27 C and 31 uA at slow_hot, capped near 60 uA at ff and 125 C by TL; its gate sits on VREF through 100 kOhm and 1 pF.
     - quiescent and quiescent_every_corner rows
   * - C15
     - The trial that met the transient rows at nominal (k9) was not a design.
     - serious
     - Its ideas were built into the blocks with the fixes of C17; see C1, C13 and C14.
     - as C1 and C13
   * - C16
     - A slope-sensed pull-up fired during the climb back after an undershoot.
     - serious
     - The release senses VOUT's level against its level of the last microsecond, so a climb back towards the setting reads as no rise.
     - overshoot and settling rows
   * - C17
     - k9's ramp sensor fed PGA a difference of two 0.3 uA rest currents against a 0.36 uA sink (1.4 sigma), and its cancelling capacitor lifted DL while disabled (3.49 V of gate stress).
     - serious
     - The sensor's copy is long (4u/4u) so it returns DAV's rest within 1 % at any drain voltage, and DAS keeps its full 0.3 uA of margin. CK cuts CL off once stage 1 saturates, so DL is not lifted (3.18 V of gate stress at fast_cold, extracted core). The release's dead zone holds about 5.6 sigma of its pair's mismatch at -40 C, from the kit's mismatch coefficients.
     - untrimmed_error rows, 30 samples; gate_stress rows

Transient repairs and the trim
------------------------------

The plan for the transient repairs and the trim was reviewed by a reviewer who had no part in it and ran nothing (findings T1 to T5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix in the design
     - covered by
   * - T1
     - A ladder of 1/8 unit spans only +-15 mV at 1.2 V and +-10.4 mV at 1.0 V, and its nominal code sits near one end.
     - serious
     - Not built yet: the trim stands in pending.
     - trimmed_error (pending)
   * - T2
     - A cleared register or a missing VDDD does not give the untrimmed tap.
     - serious
     - The register drives the ladder in offset binary, so a cleared register gives the nominal position, and TRIM_RST_N clears it and the write-once lock. The VDDD-good detector is not built yet.
     - trim_logic_failures and trim_reset_unknowns; the fault trim_nominal_code; the detector stands in pending
   * - T3
     - A V1 clamp near V1's level leaks 190 to 380 nA, 9 to 18 mV at VOUT.
     - serious
     - The hold is switched on only in dropout. It leaks 0.04 nA into V1 at slow_hot and 0.2 nA at fast_hot in regulation, and the error bench at slow_hot moved by 0.004 mV on average with the hold's V1 pin connected against open (same seeds, 30 samples).
     - `make leakage`; the error rows
   * - T4
     - The quiescent budget was spent (98.9 uA in the trial e4).
     - serious
     - The quiescent budget document keeps the measured split; the new release pull-up takes 2.2 uA against 10.6 uA before, and booster A's sink fell from 20 to 10 uA.
     - quiescent row at tt; quiescent_every_corner
   * - T5
     - The trim row and the flow add 9 to 27 minutes of CI.
     - serious
     - The flow runs on one core in about 3 minutes and the logic's testbench in seconds, beside the regulator's runs. The trim bench is not built yet, and the CI run has no room for its 240 runs at the error bench's cost.
     - the CI run's time

Faults found after sign-off
---------------------------

Four faults were found in the signed-off design and its documents by probing cases that no bench ran (D1 to D4).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix in the design
     - covered by
   * - D1
     - Release into no load and 0 pF at slow_hot: the release and the V2 pull-down fire each other and VOUT cycles without end.
     - serious
     - Not fixed: eight attempts broke the settling, the gate stress or the small-step ringing, or left ringing or a cycle; the row stands in pending.
     - no_load_release
   * - D2
     - EN falling after regulation at 1.6 V, slow corners: VOUT stays at 1.2 V, since the pull-up's threshold lay below 1.6 V.
     - serious
     - A PDN-driven switch opens drive A's supply while disabled, so stage 2 can no longer hold V2 down and the weak pull-ups turn the pass device off.
     - disable_after_regulation, disable_after_regulation_typical
   * - D3
     - The datasheet's characteristics were an earlier design's; three rows claimed more than was measured.
     - minor
     - Table regenerated from the sign-off run; rows narrowed.
     - the datasheet's characteristics step
   * - D4
     - Late IBIAS, fast devices, 3.6 V: the switch's gate charge lifts VL, bias_ok drops, PDN cycles; no start.
     - serious
     - A fourth BVI clamp diode lets BVI follow VL; PUB still bounces once at 3.3 to 3.6 V.
     - late_bias_start, late_bias_start_high_supply, control bench sweep
