Design review
=============

The plan was reviewed before the circuit was designed, by reading and hand calculation only. Ten findings (R1 to R10) came from that review and a second review of the plan added three cases (C1 to C3). The table keeps each finding with its failing case, its severity, what the design does about it and the bench or run that shows it. "Run" means a `signoff sim` run of the named bench on the schematic at the named corner; figures are in the README's results table.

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
   * - C1
     - The loop probed at FB shows 82 degrees of margin at 20 mA and 100 pF while the inner loop through Ct, booster A, V2 and the pass device crosses unity near 25 MHz with negative margin. This held in simulation: the first cut rang at 10 MHz after a load step.
     - serious
     - CP, a 12 pF local Miller capacitor from V2 to VOUT, and drive replicas that keep the drives' small-signal gain low. The stability bench probes FB and the VOUT connection feeding the divider, Cm, Ct and Cb, and reports the worst margin of both.
     - stability bench, both probes, every iload and cload of the row
   * - C2
     - A 3 uA drive cannot lift booster A's gate within 12 ns against booster A's gate-drain charge as V2 falls.
     - serious
     - Drive A's output device is a PMOS whose gate is coupled to V1, so its current rises exponentially with the V1 drop rather than being capped by its bias.
     - loadstep and sre benches
   * - C3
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
