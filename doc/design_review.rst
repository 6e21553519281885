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
     - stress bench at fast_cold (project row gate_stress). Not met: with EN low the pass device holds VIN from gate to drain (3.60 V). The tap switches, which saw 3.61 V from gate to source while FB was near ground, now have their select lines clamped below 3 V.
   * - R6
     - With IBIAS absent or late and EN high, V2 floats to 0.7 to 0.85 of VIN and the pass device lifts VOUT toward VIN.
     - serious
     - The V2 pull-up (PU, 1 mm) stays on until EN is high and the bias-valid detector sees the mirrored IBIAS; a weak always-on pull-up (PW) holds V2 otherwise. While PU is on, FE feeds the feed-forward NMOS so VOUT is pulled down, CU holds PUB low while the logic has no supply, and CF cancels CP's ramp current into VOUT.
     - startup bench (project row bias_absent)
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
