Design failures
===============

Each entry is a failure met while bringing the regulator up on the schematic, with its cause and the fix now in the design.

Pin diode with no bias line
---------------------------

The first core netlist left the NMOS bias line of stage 2 unconnected from the IBIAS pin diode, so every NMOS sink of stage 2 was off and VOUT sat below ground at 1 mA. The pin node itself is now the NMOS bias line (NB), with no separate port.

Folding sinks in triode at the typical corner
---------------------------------------------

With the NMOS cascode gate at 1.03 V the folding nodes sat at 0.28 V, which left the degenerated sinks 30 mV of drain voltage. The regulator held VOUT 6.5 mV low at 1 mA. A weaker NCAS diode raised the folding nodes to one saturation voltage above the degeneration.

Inner loop ringing at 20 mA and 100 pF
--------------------------------------

The first transient at the typical corner rang at about 10 MHz after the 0 to 20 mA step and never settled. The loop gain probed at FB showed 82 degrees of margin at every load, while the loop gain probed at the VOUT connection that feeds the divider, Cm, Ct and Cb showed -1 to -17 degrees at 100 pF from 0.1 mA up. Above gmt/Ct (about 4 MHz) the path through Ct and booster A, and the Miller path through Cm and stage 2, are resistive, so the loop through V2 and the pass device integrates twice before it crosses unity near 25 MHz. Booster drives with a small-signal gain of 3 made it worse.

Two changes fixed it: a local Miller capacitor (CP) from V2 to VOUT in the output block, and drives whose replica diode takes their whole standing current, which sets their small-signal gain near 1 while the coupled PMOS or NMOS still multiplies its current on a large step. CP started at 4 pF and is now 12 pF, because the margin at 1 mA and 100 pF fell to 36 degrees once drive A was made faster (below). The stability bench probes both points, and its figure is the worst of the two.

Pass gate left high after a release
-----------------------------------

After the 20 to 0 mA edge the only pull-up on V2 was stage 2's mirror, at most 20 uA into about 14 pF, so the pass device stayed on for about 300 ns and VOUT overshot by 550 mV with a slow recovery. Booster C, a PMOS from SB to V2 that shares booster B's gate and source, now pulls V2 up on the same VOUT rise that fires booster B, and Cb was raised to 10 pF to carry its charge. The overshoot fell to 262 mV at the typical corner.

Stage 1 out of headroom at 1.6 V
--------------------------------

At VIN = 1.6 V the regulator held VOUT 50 mV (fast, 125 C) to 127 mV (slow, 125 C) high at every load. The low-voltage cascode load of stage 1 puts the mirror gate at VIN minus the load degeneration minus one VSG, and at the slow corners that node fell below what the NMOS cascode and the degenerated sink need beneath it. The left branch collapsed into triode and stage 1 gained a large offset. The degeneration was cut to 0.09 V on the PMOS load and 0.15 V on the folding sinks, the load devices were widened, and the NCAS diode was resized to put the NMOS cascodes one saturation voltage above the sinks. The PMOS cascodes, first widened and given their own wells, were later removed (see "Error samples stuck after an unsettled operating point"). Regulation now holds within 1.9 mV at every locked corner and at the project's fast_hot corner (ff, 125 C, 1.6 V), in the schematic run of `make test` whose figures the README gives.

Drive A in strong inversion
---------------------------

The first drives used a 1u/4u PMOS diode at 0.3 uA, which sits about 0.9 V below VIN in strong inversion. A 150 mV drop of V1 raised the drive current only about three times, and GA did not rise until 17 ns into the load step, after VOUT had already fallen 230 mV. Drive A now runs its diode and output device in weak inversion (8u/1u and 80u/1u), with 4 pF of coupling from V1, so the same drop multiplies its current about fifteen times and GA rises within 6 ns. The undershoot at the typical corner fell from 227 mV to 143 mV with CP at 8 pF. The same change on drive B made the release unstable: GB fell to ground, booster B drained SB below V2, and booster C conducted backwards and pulled V2 down, so VOUT rose to VIN. Drive B keeps its strong-inversion devices.

VOUT lifted while the bias is absent
------------------------------------

With IBIAS absent and EN high, VOUT peaked at 180 to 206 mV during the 10 us VIN ramp. Two causes were found. Below about 0.7 V of VIN the control logic has not resolved, PUB floated up with VIN and the pull-up was off, so V2 lagged VIN and the hot pass device conducted. Above that, CP carries the V2 ramp into VOUT, about 4 uA at 0.33 V/us, which the 240 kOhm divider turns into volts. A 4 pF capacitor from PUB to ground now holds the pull-up on through the ramp, the pull-up is 1 mm wide so that it can follow the ramp at 0.5 to 0.8 V, FE feeds the feed-forward diode while the pull-up is on, and CF (8 pF from VIN to VFF) makes the feed-forward NMOS sink about three times CP's ramp current. The peak is now below 100 mV at the four locked corners.

Bias cut overstressed the mirrors
---------------------------------

EN low first cut the bias by pulling the PMOS bias lines PB and PCAS to VIN. At 3.6 V this left 3.6 V from gate to drain on every PMOS mirror whose drain falls to ground when its current stops (PC2 reached 3.74 V in the stress bench). The bias now stays on while EN is low. EN low holds the pass device off and pulls VOUT down, and the supply current while disabled is the quiescent current.

Error samples stuck after an unsettled operating point
------------------------------------------------------

The error bench first started each mismatch sample from a DC operating point at full supply and measured after 5 us. At slow_cold about a third of the samples at the 1.0 V setting read 60 to 72 mV, because ngspice found the operating point only by its transient fallback and left V1 near 0.68 V with stage 2 cut off. One such sample, run for 200 us, recovered to 0.7 mV, so the state was not a second stable point but a slow start from a wrong one. The bench now powers the regulator up with a 10 us ramp of VIN, EN and RANGE and measures from 29 to 30 us, with a 1 mA resistive load. While this was being traced, the PMOS cascodes of stage 1 and their PCAS line were removed; the error stayed within its limit without them, and the load mirror keeps more headroom at 1.6 V. One sample at fast_cold then stopped on a too-small timestep during the ramp, which an rshunt of 1e12 Ohm in the simulator options cured.

PSR read from an unsettled operating point
------------------------------------------

With the options of the previous entry, the PSR bench at fast_cold and 1.0 V read -14 dB: its operating point also came from ngspice's transient fallback, which by default runs for only 10 us and left the loop unsettled. The fallback now runs for 200 us (an optran line in the simulator's start-up file), and the same run reads 52 dB.

Release path that switched
--------------------------

The first release path loaded its gate node D4 with a current source, so D4 switched between VIN and a clamp stack once VOUT rose past the dead zone. In the loadstep bench at tt VOUT rang at about 30 MHz through the release, booster A fired on each dip, and VOUT fell 250 mV below its setting about 100 ns after the edge. A second pull-up on VFF held the feed-forward NMOS on long after the edge, because CF keeps VFF's charge. D4 is now the drain of a PMOS diode (RM) that takes RS's excess current, so RU and RV copy it in proportion and the dip after the release stays within about 70 mV.

Release path turned on by mismatch
----------------------------------

With the release path's reference devices as single units and a dead zone of 6 uA against 8 uA, the error bench read -181 to 83 mV at tt over 30 samples. In the worst samples D4 sat 0.6 V below VIN during power-up, so RU fed V2 and held the pass device off, and VOUT was still rising at the end of the measurement window. The references are now two units each, on long devices so that the drain voltage does not move the ratio at 3.6 V, and the dead zone is 6 uA against 9 uA. The overshoot at slow_hot rose from 140 to 177 mV as the price.

Regulator lost on a falling supply
----------------------------------

In the first line-transient run VIN fell from 3.3 to 1.6 V in 10 us at 20 mA, and VOUT fell below ground. Drive A's gate PGA is coupled to V1 by CA and held near VIN only by a PMOS diode against a 0.3 uA sink. A falling VIN needs about 0.8 uA to move CA, so PGA lagged above VIN, drive A and booster A starved, SA reached ground and stage 2 lost V2. Tripling the sink removed the collapse but raised the undershoot at slow_hot from 271 to 372 mV, because it shortens the drive's memory. A capacitor from VIN (DAK, equal to CA) now feeds a source-coupled NMOS (DAV) that sinks from PGA only while VIN falls. An NMOS diode caps its node while VIN rises, so the sink is ready again within microseconds.

Floor follower on the wrong rail
--------------------------------

Pulling VOUT to ground while disabled put 3.6 V across the pass device at fast_cold. Its pull-down now ends on a follower (LF), whose gate on VF holds VOUT near VL plus a threshold. Moving the follower's gate to VL brought VOUT closer to ground with the bias absent (173 mV at tt instead of 711 mV) but left the pull-down's own gate 3.59 V above its drain at fast_cold, so the gate stays on VF. FE, which fed the feed-forward NMOS while the pull-up was on (see "VOUT lifted while the bias is absent"), went with the pull-to-ground, and the bias_absent row is no longer met.

Ramp release past 0.8 V at slow_cold and 3.6 V
-----------------------------------------------

At the slow_cold_high crossing (ss, -40 C, 3.6 V) the control block released PUB, and with it the V2 pull-up, at VIN = 0.808 V of a supply ramp, past its own 0.8 V limit. PDN is held at VIN by CPUB while no device conducts, so it is a capacitive divider of CPUB against the gate loads on PDN; at 38 fF it fell short at the slow, cold corner. Widening the inverter's NMOS eight times moved the release only to 0.809 V. CPUB is now about 200 fF (11.5 um square), and the release is at 0.786 V there and at most 0.748 V at the other corners (``make control`` and the control part of ``make crossings``, schematic).

Drawing the core
----------------

The first drawings of the core failed the kit's rule deck or the match in these ways, each fixed in layout/ldo_core.tcl or layout/extblock.py:

- Magic writes rppd without its EXTBlock layer, so the deck saw bare poly resistors. extblock.py adds it over each body and its heads, grown by 0.18 um.
- Cm, Ct, Cb and CP broke MIM.g until each became two units, and Magic's MIM generator stops at 30 um unless it is given wmax and lmax.
- The transistor generator takes w per finger, so multi-finger devices first came out several times too wide.
- The last diffusion strip of a row was left without a label and Magic extracted it as a separate net.
- Magic run without a window reports no label positions, so the script reads each generated cell's pins back from its saved .mag file, whose units differ between files.
- Port labels placed in a subcell were not seen as ports; they are now on metal in the top cell.
- TopVia1 needs 0.42 um of enclosure (TV1.d) where the MIM top plates are brought down.
- The latch-up rule (LU.a) forced drive A's wide PMOS into 8 fingers of 10 um, and NMOS devices of 0.3 um width need Metal1 pads on their contacts.
- Putting the 34 um long bleed of the supply-slope sink in the stage-2 NMOS row widened the whole core by about 25 um; it sits in the shorter sink row instead.

Drive A's gain against booster A's swing
----------------------------------------

The model showed drive A's gain as the strongest lever on the undershoot, so RA was raised to 60 and 100 kOhm, and DAS's current was doubled with and without a wider DAL. On the schematic core at slow_hot and 1.2 V the undershoot rose from 280 mV to 350, 420, 330 and 310 mV. Each change raises GA's rest level, so booster A's gate has less of the 0.96 V that VIN = 1.6 V leaves it, and the model holds that swing fixed. The drive is unchanged.

Model lost on the release and on supply steps
---------------------------------------------

In the model's load-step sweep 110 of the 120 runs with 0 pF on VOUT did not converge after the release, and on fast line steps at no load the model's VOUT fell more than 0.5 V below ground. Both came from ideal current sources in the model that the transistors cannot be. The release path's currents into V2 and VFF had no bound: a VOUT rise lifted G4 through crc, the excess current lifted V2, and V2 lifted VOUT back through CP, so the loop drove V2 to 3.88 V with VIN at 3.3 V. On a 1 us supply step from 1.6 to 3.6 V, stage 1 and stage 2 drove V1 to 3.7 V and V2 to 22 V, and the pass device stayed off for 20 us while they came back, so the divider pulled VOUT through ground, where the feed-forward NMOS went on sinking. Each output of a current source now keeps only tanh(V / 0.1 V) of its current as the voltage across it goes to zero, the release excess is bounded by what its mirror input carries with its gate at ground, and G4 carries 0.3 pF to ground. The same supply step at tt then dips to 0.66 V and recovers, as the transistors' 0.67 V does, and the model's undershoot on the agreement step moved from 148.65 to 148.64 mV at tt (``signoff sim signoff/ldo.toml model --corner tt``, model).

Drive A's gate following a rising supply
----------------------------------------

With drive A four times faster, a rising VIN made drive A's diode carry the current that CA needs to follow the supply, and the x40 output copied it into GA. Booster A then fired through the whole 10 us ramp and VOUT sat 100 to 200 mV off its setting (202 mV at slow_hot, schematic). CL, 4 pF from VIN into stage 1's mirror node, now takes out of V1 what CA feeds in, and a ramp sensor on PGA (DAZ copied by DAM, DAN and DAO) supplies PGA the ramp current itself. The line transient fell to 45 mV at slow_hot.

Ramp sensor copying its rest current with an offset
---------------------------------------------------

The first ramp sensor copied DAZ with a 1 um long device whose drain sat near VIN, and the copy returned 41 % more than DAV drew from PGA, so the balance at PGA had no margin against mismatch. Both devices are now 4u/4u, and the copy returns DAV's 0.3 uA within 1 %.

Stage 1's mirror node lifted while disabled
-------------------------------------------

CL lifted DL above the cascode's source level during the supply ramp with EN low, which left AL at VIN and put 3.49 V from gate to drain on XPL2 at fast_cold. CK, an NMOS switch on NCAS between CL and DL, now opens once DL passes the cascode's source level; gate stress fell to 3.22 V.

Loop ringing inside the load step
---------------------------------

With the pull-down's output device at x40 (24 um) the pass gate fell 0.45 V in 6 ns, and VOUT rang up to 200 mV above its setting inside the rising step, at 40 ns period. UN at x20 halves the ringing (104 mV at slow_hot) and leaves the undershoot within 1 mV; at x13 the settling after the step grew to 3.5 us.

Release pull-up as a soft start
-------------------------------

The level-sensed release pull-up also fires while VOUT climbs at start-up, and limits the climb to its threshold over its restore time, about 20 mV/us. In 30 mismatch samples at tt the error bench found VOUT still 170 to 230 mV low at 30 us in six samples. LW, an NMOS switch on V1 in the pull-up's chain, holds it off while stage 1 is wound down.

Release thresholds against mismatch and ringing
-----------------------------------------------

A release dead zone of 1.27 times its rest current met the overshoot at slow_hot (113 mV) with 1.7 sigma of mismatch, where a closed dead zone holds V2 up by up to 0.3 mA at rest. Cascoded and larger devices at 1.3 times fired on the ringing inside the rising step at tt and fast_cold (175 mV of undershoot, 8.7 us of settling), and a resistor offset limit-cycled after the release. The design keeps a dead zone of 1.6 times, and the overshoot row stays open (three attempts recorded).

Model extraction reading a standing current as slew
---------------------------------------------------

The hot standing current sinks 11 uA from the core's VOUT pin at tt, and the model bench read it as stage 1's slew current after FB steps, with both plateaus below zero. The plateaus are now taken from their level before the step, and the standing current is a model parameter of its own.

Start-up overshoot held by the wound-down stage 1
-------------------------------------------------

With the release pull-up held off while V1 is low, a start-up at slow_cold overshoots to about 1.29 V and stays there until stage 1 has slewed V1 back, about 22 us, so the error bench, which read VOUT at 30 us, found the settled error 10 to 44 mV high in every sample. The bench now reads at 49 to 50 us (-7.7 to 5.4 mV at slow_cold on the schematic). A gate on stage 1's mirror node AL instead of V1 was tried and not kept: the folded cascode keeps current in both branches while FB is low, so AL does not open far enough to stop the pull-up at start-up (VOUT still 200 to 600 mV low at 30 us at tt), and after the release at fast_cold the pull-up then lifted V2 to 3.3 V and the settling grew to 5.4 us.

Operating point of the stability bench at fast_cold, 20 mA, no load
---------------------------------------------------------------------

On the extracted core the stability bench found no operating point at fast_cold, 20 mA, no load capacitance and 1.2 V: gmin and source stepping failed and the transient fallback stopped on a too small timestep. A starting guess for V2 0.9 V below VIN (.nodeset) gives the point at once (74.8 degrees).

Limit cycle after a load release into no load
---------------------------------------------

At slow_hot on the extracted core, a 20 to 0 mA release into no load and 0 pF never settles: VOUT swings between about 0.77 and 1.14 V at a period near 80 ns (no_load_release, 227 mV at 1.0 V). Both bounded paths on V2 are off at rest, so the stability bench cannot see the loop they form. The release pull-up fires on VOUT's rise, turns the pass device off and lifts VFF, and with no load and little capacitance VOUT then falls about 0.3 V in 20 ns; the V2 pull-down and drive A fire on that drop and pull V2 down 0.25 V in 8 ns, which lifts VOUT above its recent level and fires the release again. The row stands in pending. Three blanks of the pull-down, driven by a 1/8 copy of the release's gate current on a node RH, were built and not kept:

* RH pulling UG to ground ended the cycle at every corner, both settings and 0 and 10 pF (at most 1.9 mV, extracted core), but UG took about 1.5 us to climb back through its weak rest source, and the settling at tt grew from 2.5 to 4.1 us.
* RH taking UO's source current through a cascode on NCAS, with RH held for about 0.2 us by a gate capacitor and clamped near 1.5 V by two NMOS diodes, ended the cycle at slow_hot and slow_cold, both settings and 0 and 10 pF (at most 0.96 mV, extracted core), and the settling read 2.98 us at slow_cold against 2.78 us without it. At 3.6 V, though, UO's source fell to about 0.1 V while its gate UD sits near VIN, which put 3.46 V on UO, and the release's gate LP swung to 3.39 V below VIN (gate_stress and gate_stress_typical, extracted core). * The same with a PMOS on VL (UKP) between UO's source and the cascode, so that UO's source stops one threshold above VL, kept UO within 3.3 V (gate_stress 3.18 V at fast_cold), but at tt, 3.6 V and 125 C, when the disabled load was dropped, the release's gate LP swung 3.32 V below VIN (gate_stress_typical, against 3.22 V for the design without the blank in the same run folder, extracted core). The cause was not traced in the time available, and the loadstep and no-load runs of this variant were not finished.

Three more changes were simulated and not kept (schematic core unless named):

* LU at half its width (32u/0.5u) met the row on the schematic at every corner and on the extracted core at tt, slow_hot and slow_cold, and the overshoot at slow_hot fell from 230 to 204 mV on the schematic, but the cycle only decays: at tt, 1.2 V and 10 pF on the extracted core VOUT swung between 0.93 and 1.41 V for 12 us after the release and settled about 24 us after it (9.5 mV in the row's window), and at tt and 0 pF on the schematic it rang for 6.6 us. LU at 48u, and UN at a half or two thirds of its width, rang as long, and the narrower UN stretched the settling at slow_hot to 3.4 to 4.0 us.
* A PMOS from VIN to LP with its gate on UD (2u/0.5u), which holds the release off while the pull-down fires, ended the cycle at tt and 1.2 V within 0.2 us and left the load step as it was (107.8 mV and 0.65 us at tt), but at tt and at slow_cold with the 1.0 V setting VOUT still cycled (280 and 203 mV). The cycle then runs through the release's VFF lift: each release drops VOUT about 0.2 V in 15 ns through the feed-forward NMOS, and the pull-down answers that drop as a load step. With LU at half width as well the row was met, but VOUT rang for 4 to 7 us. Holding US up from LE while the release fires, and taking the VFF lift (LV) away, did not end the cycle either.
* UV, a 4u/0.5u PMOS on the release's gate LP feeding a 1/8 copy of LV's current into the pull-down's sensor node US while the release acts, keeps the pull-down from answering the drops that the release itself makes. It ended the cycle everywhere: the row read at most 1.92 mV at every corner, both settings and 0 and 10 pF, and in the two cases probed (tt, 1.0 V, 10 pF and slow_hot, 1.0 V, 0 pF) VOUT came within 12 mV within 0.5 us of the release's edge (extracted core). But on the extracted core the same suppression takes away the pull-down's later kicks inside the load step's ringing, which in the present design bring VOUT back: VOUT was left about 50 mV lower 0.2 us after the step and the slow recovery overshot the final value by 16.5 mV, against 11.4 mV before (tt, 1.2 V, in a run that also held the fix of the next section), and the settling read 3.3 to 3.5 us at tt and slow_hot against 1.2 to 2.5 us before (limit 3 us). At 2u/0.5u the settling at tt read 3.3 to 3.4 us as well. On the schematic the load step was unchanged (107.1 mV and 0.74 us at tt), so only the extracted runs showed it.

A seventh attempt held the release off after the pull-down fires, instead of holding the pull-down off: an 8u/0.5u PMOS gated by UD, off at rest where UD sits within 0.1 V of VIN, charged a node OQ while UD was low, through a cascode on VL; two NMOS diodes held OQ below about 2.2 V, a 1u/8u sink on the bias line and about 0.3 pF set how long it stayed up, and a 2u/0.5u NMOS on OQ took LN's gate LG down, so that the release could not fire again while the pull-down's kick lifted VOUT. Added to the extracted core's netlist with an ideal 300 fF capacitor, it ended the cycle in all 20 cases of the row (at most 1.92 mV; with 150 fF in the four cases run as well). On the load step the undershoot fell from 147.5 to 121.1 mV at tt and from 157.1 to 149.4 mV at fast_hot and rose from 157.2 to 158.5 mV at slow_hot, the overshoot at fast_cold rose from 183 to 190 mV, and the settling stayed within 3 us but reached 2.99 us at slow_cold and 1.2 V, with 300 and with 150 fF. Drawn, with a 10u/8u gate capacitor, it ended the cycle at tt and slow_hot (1.0 V: 1.59 and 0.36 mV), but the settling at slow_cold and 1.2 V read 3.06 us against 2.87 us (limit 3 us). In the runs with added devices the slow return from the dip after the release peaked 12.97 mV above the final value against 12.58 mV, just over the 12 mV band, and it was that hump's later end that set the settling. At tt, 3.6 V and 125 C, LG held at ground while the release's output LP sits near VIN put 3.35 V from LN's gate to LP (gate_stress_typical), with LG tied to ground or to LN's source LW alike, and with the tie to LW the fast_cold stress run stopped on a too small timestep. The attempt was not kept; the figures are from `signoff sim` runs of the load-step, no-load and stress benches on the drawn variant (the load-step bench at slow_cold only, the no-load bench at tt and slow_hot with the 1.0 V setting only) and from ngspice runs of copies of the sign-off run's decks for the added devices; no other bench was run on it.

An eighth attempt kept the seventh's hold-off, with its PMOS pair on UD at 2u/0.5u, and mended what that left. An NMOS cascode on NCAS (LNC, 8u/0.5u) between LN and LP held LN's drain below NCAS (about 1.1 V), so that LG, taken to LW, stayed within 3.3 V of LN's drain: gate_stress_typical read 3.263 V at tt, 3.6 V and 125 C, with the worst device in another block. For the settling at slow_cold, taking the hold-off's devices or the cascode out of a copy of the extracted netlist, or setting the couplings that the redrawn wiring moved (VOUT to NCAS and UD, VL to PB, PB to V1) back to their former values, left it at 3.03 to 3.05 us (2.87 us before the hold-off, where the hump after the release's dip already stood 12.64 mV above the final value against the 12 mV band). The probe showed LG standing near 0.55 V for microseconds after the release fired, with LO already off, so LN held the pull-up weakly on while VOUT came back. A 1u/8u sink on the bias line (LX, about 0.5 uA) ended that decay. In the sign-off run of a clean-clone .ci/run of that design (extracted core) no_load_release read at most 1.92 mV at every corner, the settling at most 2.81 us, the undershoot 127.4 mV at tt (from 144.3 mV) and 158.1 mV at slow_hot, the overshoot at most 227 mV, model_agreement 19.7 %, and gate_stress 3.19 V. But small_step_ringing read 2.04 us at fast_hot and 1.0 V (limit 1 us), and .ci/run failed on it. Without LX, in an ngspice run of a copy of that run folder, it read 0.63 us: at fast_hot LO's leakage keeps LG near 0.30 V at rest, which leaves LU and LV a small standing current onto V2 and VFF, and LX took that away; with LX at 0.3u/8u, 0.3u/20u or 0.3u/40u (down to about 30 nA) it read 2.04 to 2.06 us, so any sink on LG takes that rest level away. The attempt was not kept.

The cycle and the load step's recovery use the same pull-down kicks; a cure must tell the release's drops from a load step's and still let the pull-down act inside the step. Holding the release off for a time after each kick does so, with the cascode on LN. What remains is to end LG's slow decay after a firing without taking away its rest level at fast_hot, for example by a sink that acts only after a firing, or to give LU and LV a designed standing current in place of the leakage that the small-step ringing at fast_hot now relies on.

EN low with VIN at 1.6 V after regulation
-----------------------------------------

At slow_hot and slow_cold with VIN at 1.6 V, EN falling after VOUT had settled leaves VOUT at 1.15 to 1.20 V (disable_after_regulation). The pull-up gate puh stays near VIN: HO, which turns the 1 mm pull-up off at high VIN, copies the VF ladder's current, and at 1.6 V and 125 C that copy (about 6 uA) beats HN (0.5/40 um), so the threshold meant to sit near 2 V of VIN lies below 1.6 V. The remaining pull-ups on V2 are weaker than stage 2 and drive A, which stay biased while disabled and keep regulating. A start with EN already low stays off because CU holds puh low during the ramp. Three attempts on the output block's schematic were not kept:

* HO at 1/20 to 1/16 of its size against a fixed 1 uA from the bias pin, cascoded onto puh, fixed the row at every corner and both settings (at 1/20, extracted core), but near its threshold the difference current took microseconds to move puh against CU's 4 pF, so during the stress bench's 10 us VIN ramp the pull-up stayed on past 3.3 V and booster A held 3.6 V from gate to drain (gate_stress 3.60 V at fast_cold, extracted core).
* The same comparator on a small node, driving puh through a NOR with PUB and an inverter, moved puh within tens of nanoseconds, but its threshold wandered up to 3.35 V at ss through its logic's current into the floor rail VL, the bias-absent start reached 366 mV at fast_hot, gate stress reached 3.33 V at fast_cold, and the stress and disable benches stopped on too small a timestep at the EN edge and at the operating point (schematic core).
* HO at full size against 16 uA from the bias pin, switched by PUB, with HN at 0.5/10 um: HN's current at 3.6 V kept the pull-up on, which put 3.61 V on the pass gate (gate_stress) and drew 323 uA while disabled at fast_cold (schematic core).

A reference taken from the control block's bias-valid clamp starved at 1.6 V and 125 C (0.4 V on its gate) and was dropped before these. PK at four times its width (40u/1u) held GA low enough at slow_hot, but not at slow_cold, where dref's 0.75 V barely turns it on and GA stayed at 0.68 V against drive A's 12 uA (schematic core).

The fix takes drive A's current away instead of out-pulling it: DAW, a 320u/0.5u PMOS in series with DAP's source and with its gate on PDN, opens while disabled. Drive A then stops feeding GA, PK holds GA at ground, booster A no longer carries SA's sink current out of V2, and the weak pull-ups lift V2 to VIN even where the 1 mm pull-up stays off. A first version lifted drive A's gate PGA to VIN from PUB (a 1u/0.5u PMOS, as PG lifts GB) instead. It fixed the row at every corner, but at 3.6 V it put VIN from DAP's gate to its grounded drain GA (3.64 V, gate_stress and gate_stress_typical, extracted core), and at enable PGA fell back through DAS's 0.3 uA into CA's 4 pF, which stretched the start-up from EN at slow_cold from 23.9 to 36.1 us. The switch leaves PGA at its level. At 80 um it added 7 mV to the undershoot at slow_hot through its resistance at 1.6 V (schematic core); at 320 um it adds about 2 mV. Drawn beside DAP, its 32 fingers shifted the pull-down's devices along their row, and the undershoot on the extracted core rose by 15 to 18 mV at tt, fast_hot and slow_hot and the settling passed 3 us; at the end of the row the devices on the small nodes keep their places. As drawn now, the disable row reads at most 11.8 mV at every corner and at most 0.03 mV at tt with VIN at 1.6 V, the gate stress 3.19 V at fast_cold and 3.26 V at tt, 3.6 V, 125 C, and the disabled current at fast_cold 111.6 uA against 123.6 uA, since drive A no longer feeds the grounded GA (extracted core, ``signoff sim`` of the disabling, stress and disabled benches). At the end of the row the load step reads 144 and 148 mV at tt, 157 mV at slow_hot and 112 and 113 mV at slow_cold, against 146 and 149, 154 and 110 and 111 mV before, and the settling at most 2.87 us at slow_cold (extracted core, ``signoff sim`` of the load-step bench).

Late bias and drive A's supply switch
-------------------------------------

With IBIAS arriving after VIN at fast devices and 3.6 V (fast_cold, and ff at 125 C), the regulator did not start: when the bias-valid detector first read the bias as valid, the NAND pulled PDN from VIN to VL, and the gate charge of DAW, drive A's 320/0.5 um supply switch (about 1 pF), lifted VL by 0.5 to 0.6 V. With three clamp diodes a valid BVI stood near 1.8 V there, no higher than VL plus MSENSE's threshold, so BVI could not follow VL and MSENSE turned off; bias_ok fell, PDN went back to VIN, and the cycle repeated every 0.2 to 0.5 us while the bias stayed near the threshold. In a late_bias_start run of the design before the fix (fast_hot at 3.6 V, extracted core) ngspice stopped on a too small timestep at 24.8 us. The control block's bench did not see it: it loaded PDN with the output block's pull-down only, and its ideal bias source drove BVI to the clamp whatever VIN was. Its PDN now also carries the switch, BVI comes from a copy of the bias block's PMOS output leg, and a figure counts PUB's rises on the slow bias sweep: the design before the fix read 21 to 69 of them at tt, 3.3 V and at ff, 3.6 V (schematic).

A fourth clamp diode (MCLAMP4) lets a valid BVI rise above the trip point and follow VL through CBVI. The cycle ends: late_bias_start read 3.26 mV at ff, 3.6 V, 125 C and at most 1.93 mV at the five corners (``signoff sim`` of the latebias bench at the 1.2 V setting, extracted core), and the block bench counts at most two rises. The second rise is one bounce of PUB, about 0.2 us long, at 6 of its 13 corners, all at 3.6 V, and at 3.3 V at typical_bcs of the crossings file. Two further changes were simulated and not kept:

* A PDN driver that took the switch's charge to VSS: the NAND drove a small node, PUB came from it, and PDN was lifted by a PMOS and pulled down through two PMOS to VSS, one gated by the NAND's output and one with its gate on VL, to a threshold above VL, with a 0.5/10 um NMOS taking it the last threshold to VL. VL then rose by 0.13 to 0.16 V and PUB rose once at all 13 corners of the block bench, but the late-bias run at fast_cold stopped on a too small timestep at 14.3 us, as bias_ok began to rise; in copies of that deck it ran through with reltol 1e-3 or a 1 ns step, so the stop is numerical, but the configuration's options are the sign-off's. With a 1/0.6 um NMOS for the last threshold and without the two PMOS, with 1 pF on the NAND's node, with the NAND's NMOS at 0.5/2 um or with the two PMOS at 1 um wide it ran through that deck; with the two PMOS and the 1/0.6 um NMOS, or without them and with the 0.5/10 um NMOS, it stopped at the same point. None of these was run further.
* CFLOOR at 10 pF in place of 3 pF held VL's lift to about 0.3 V and removed the bounce, but VL then lagged a 10 us VIN ramp, and at ss, wcs, 125 C and 3.6 V VIN - VL reached 3.02 V and the gate stress 3.04 V against the block bench's 3.0 V (schematic).

Sign-off run over CI's time
---------------------------

The clean-clone .ci/run of the fourth BVI clamp diode took 8220 s here, 7909 s of it in the spec check of the regulator's configuration, over CI's 7200 s, and CI stopped the submitted run of that design at 7200 s inside the same check. Its 554 ngspice runs added up to 59,786 s on eight cores: the error bench's 300 mismatch runs 9,886 s, the start-up bench 9,818 s, the load step 8,319 s, the no-load release 6,859 s and the line step 6,341 s; the late-bias rows added 2,584 s. The model bench's runs stood last in the queue, where they left most cores idle for about six minutes.

KLU in place of ngspice's default Sparse 1.3, set for every run in the configuration's options, printed the same figures, within 0.04 % on every row but one (no_load_release at fast_hot, 1.2 V, 10 pF read 1.018 against 1.055 mV), and the whole .ci/run took 5484 s. But three of the 554 runs stopped on a too small timestep, where Sparse had run through: two error samples at slow_cold and 1.0 V (samples 12 and 17, at 12.6 and 11.8 us, at the node VREF) and the late-bias start at fast_cold (14.3 us). The kit's ngspice set-up leaves KLU off, saying that it does not work for every simulation. It was not kept as the configuration's option.

Sparse stays the configuration's solver, and the eight decks whose every run passed on KLU and ran faster on it name KLU themselves: start-up (2.4 times as fast), stability (1.5), load step, line step and SRE (1.3 to 1.4), and no-load release, regulation and ringing (1.2). The line-step bench takes a 20 ns step in place of 5 ns: in a ``signoff sim`` of it at every corner, both settings and both loads, the deviation read 0.01 to 0.07 mV higher, in about a third of the time. A 20 ns step was also tried in the dropout-recovery bench, which moved its figures by -0.57 to +0.85 mV, and in the disabling bench, which lowered them by up to 0.002 mV; neither was kept. The model's rows now come first among the configuration's own rows, so that its runs start inside the queue.

The clean-clone .ci/run of this set-up (Sparse for the configuration, KLU named in the eight decks, the line step at 20 ns, the model's rows first) passed in 6009 s, 5708 s of it in the regulator's spec check, whose 554 runs added up to 43,194 s. Of its 414 figures, all were within 0.03 % of the run on Sparse alone but those of two rows: the line deviation read 0.01 to 0.07 mV higher (up to 0.22 %), and no_load_release at fast_hot, 1.2 V, 10 pF read 1.018 against 1.055 mV. That leaves CI less than 20 minutes of its 120; the error bench's 300 runs on Sparse (9,416 s), the load step (5,981 s) and the no-load release (5,399 s) are now the largest parts.

Trim frame accepted from a data line stuck high
-----------------------------------------------

The first trim register took a frame of eleven bits, both 5-bit codes and an odd check bit. A data line stuck low gave an all-zero frame, which the check rejected, but a line stuck high gave eleven ones, an odd count, so a load after eleven clocks would have locked both codes at -1. The frame now has twelve bits, with a start bit at 0 in front, and twelve equal bits fail the odd check at either level. The testbench sends both stuck frames and a frame whose only fault is its start bit, and expects each to be rejected (``benches/trim_logic.tcl``, RTL in Icarus).

The disabling bench now caps its step at 20 ns in place of 5 ns. In a ``signoff sim`` of its 24 runs at every corner its figures read within 0.002 mV of the 5 ns cap (at most 1 % of a 0.19 mV figure, against the 100 mV limit), and a run took 33 s in place of about 100 s. The same relief was tried on the load step (a 5 ns cap in place of 1 ns, about five times as fast) and on the no-load release (10 ns in place of 2 ns), and neither was kept. The load step's undershoot read up to 0.65 mV lower, its overshoot 4.2 mV lower to 1.9 mV higher, and its settling at slow_hot and 1.0 V 1.08 against 1.58 us. The no-load release's cycles at slow_hot read 2.9 to 8.6 mV higher, and its figure at fast_hot, 1.2 V, 10 pF 1.77 against 1.02 mV.

The clean-clone .ci/run of the capped disabling bench, with the trim logic's testbench and flow, passed in 4178 s, 3993 s of it in the regulator's spec check, whose runs added up to 31,808 s. The run of the commit before it, without the cap, took 6298 s while a helper's block simulations shared the machine for most of its first 70 minutes. Every run of the spec check was a quarter to a third shorter than in the run of the KLU set-up above, with the same figures but those of the disabling rows, so the machine's own speed moves these times by as much as the changes recorded here.
