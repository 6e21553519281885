Behavioural model
=================

The behavioural model of the regulator is the Verilog-A module ``ldo_model`` in ``model/ldo.va``. It is continuous in time and uses no events, so it contains no cross, timer, transition, idtmod or absdelay. ``make model`` compiles it with OpenVAF into ``build/model/ldo.osdi``, which ``signoff/ldo.toml`` loads for every simulation. ``spice/ldo_model.spice`` holds the subcircuit ``ldo`` with the pins of the transistor-level ``ldo`` (VIN VSS VREF IBIAS EN RANGE VOUT), so a testbench takes the model by including that file in place of ``spice/ldo.spice`` and giving the model card ``ldo_va``.

The module has one pin more than the subcircuit, SENSE, which is the node that the feedback divider and the compensation capacitors see. The subcircuit ties it to VOUT. The model's loop-gain testbench leaves it apart and places its probe between VOUT and SENSE, as the stability testbench does at the output.

Equations
---------

Voltages of internal nodes are named after the nets they stand for. ``soft`` is a smooth maximum and ``F(x) = ln(1 + exp(x))``.

Feedback and stage 1. FB is beta times V(SENSE), where beta is beta_high with RANGE high and beta_low with RANGE low. The divider is a resistor r_divider from SENSE to VSS. Stage 1 drives V1 with

.. math::

   i_1 = i_{1,max} \tanh\left(\frac{g_{m1} (V_{FB} - V_{REF})}{i_{1,max}}\right)

into R1 (to a fixed rest level v1_rest), C1 to VSS, Cm to SENSE and the drive coupling c_drive.

Headroom. Every current source of the model whose output is a transistor keeps only the share h(V) = tanh(soft(V) / knee) of its current, where V is the voltage across that transistor and knee is 0.1 V. The part of i_1 that flows into V1 falls as V1 nears VIN and the part that flows out falls as V1 nears VSS, and the same holds for stage 2's net current into V2. Boosters B and C lose their current as V2 or VFF reach SB, the feed-forward NMOS as VOUT reaches VSS, and the release path's outputs as V2 or VFF reach VIN. Without these limits V1 and V2 ran tens of volts past the rails on a fast supply step at no load, and the model then took tens of microseconds to come back.

Stage 2. The net current that stage 2 and the standing boosters push into V2 runs from i2_low to i2_high along a tanh of V1. Its argument is offset so that v1_rest gives no net current and the slope there is gm2. The same argument moves the current into VFF between ivff_low and ivff_high, since both come from one mirror. V2 also sees R2 to its rest level (VIN - vsg2_rest), CP to VOUT and the pass gate's charge to VIN,

.. math::

   q_G = c_{2,off} V_{SG} + (c_{2,on} - c_{2,off})\, s\, F\left(\frac{V_{SG} - V_T}{s}\right), \quad s = 2\,nU_T

Pass device. The current from VIN to VOUT is

.. math::

   i_P = I_S\, F\left(\frac{V_{SG} - V_T}{2\,nU_T}\right)^2 (1 + \lambda V_{SD}) \tanh\left(\frac{V_{SD}}{V_{DSAT}}\right)

with V_DSAT equal to 2 nU_T F + 4 U_T. The feed-forward diode on VFF follows the same form (fd_is, fd_vt, fd_nut) and the feed-forward NMOS sinks ff_ratio times its current from VOUT. CF couples VIN to VFF. VOUT carries its own capacitance Cout to VSS (the pass drain, the feed-forward NMOS and the wiring of the output block), beside the load.

Booster A and drive A. The drive's gate node HPA is coupled to V1 through c_drive and held at VIN with the time constant tau_da, so a V1 drop (or a VIN rise) turns up booster A's gate by

.. math::

   \Delta V_{GA} = ga_{max} \tanh\left(\frac{g_{da} (V_{IN} - V_{HPA})}{ga_{max}}\right)

The booster's gate-source swing is this less the rise of SA above vsa_rest, and its current from V2 to SA is

.. math::

   i_A = i_{SA} + g_{mt}\, \Delta + k_a \Delta^2 \quad (\Delta \ge 0), \qquad i_A = i_{SA}\, \mathrm{soft}\left(1 + \frac{g_{mt}\Delta}{2 i_{SA}}\right)^2 \quad (\Delta < 0)

SA is coupled to SENSE by Ct and sunk by sink_a_max tanh(V_SA / sink_a_knee), which carries i_SA at vsa_rest. The same booster is the TCFC current buffer, so gmt and Ct set the inner loop.

Boosters B and C and drive B. Drive B lowers the gate of both boosters by gdb times the high-pass of V1 (tau_db). Their gate-source swing adds the rise of SB, and their current follows the square law with gmb about isb. Half goes into V2 (booster C) and half into VFF (booster B). SB is coupled to SENSE by Cb and fed from VIN by source_b_max tanh((VIN - V_SB) / source_b_knee).

V2 pull-down, release pull-up and standing current. The pull-down acts on the drop D of SENSE below its level of the last tau_u (a high-pass of SENSE) and pulls V2 down with pd_max tanh(pd_gain soft(D - pd_th) / pd_max). The release acts on the rise H of SENSE above its level of the last tau_h and pulls V2 up with pu_max tanh(pu_gain soft(H - pu_th) / pu_max), and VFF with pu_vff times that. Both keep their headroom share. The core's standing current on VOUT (mostly the hot standing current of the standing block) is a constant i_core from VOUT to VSS while EN is high. A falling VIN pulls through ZV, coupled to VIN by c_drive, the current that the drive coupling would otherwise take from HPA, so only a rising VIN acts on booster A.

Parameters
----------

The command testbench ``model`` (``benches/model.tcl``, procedures in ``scripts/extract.tcl``) simulates the blocks at the corner and derives the parameters from their ports. The drawn core's extraction (ldo_core) stands in for bias, stage 1 and stage 2, and the output block, the divider and the control block are schematic netlists. A first run finds the regulator's operating point at no load and 1.2 V. The core and the output block are then simulated with V2, VFF, VOUT, FB and the booster gates held by sources at that point, in four kinds of run:

* DC: the standing currents, the same with booster A's gate at 0 V and with the gate of boosters B and C at VIN, a sweep of FB over 40 mV for stage 2's range, and sweeps of the pass gate, the pass drain and VFF on the output block.
* AC from FB, GA, GB and V2 with the booster gates held, and from FB and VOUT with them free, read at 1 mHz, 10 kHz, 300 kHz, 1 MHz and 3 MHz.
* Transient steps: GA up 0.3 V in 1 ns, VOUT down 0.3 V in 10 ns, and FB down and up 0.2 V.
* Cm and Ct as the two MIM devices each that ``spice/ldo_core.spice`` draws, simulated alone at the corner.

Stage 1 and 2 come from the current into V2 and VOUT per volt on FB. gm1 is taken from the ratio of GA's response to FB and to VOUT, which cancels drive A's gain. Booster A's gmt and the conductance of SA come from the current into V2 per volt on GA at DC and 3 MHz, and its quadratic term ka from the peak current after the GA step, with SA's rise taken as the charge passed over the node's capacitance. The pass device's EKV form is fitted at 1 and 10 uA and at 10 and 20 mA.

The pull-down and the release pull-up are fitted from their own blocks (``benches/model/paths.sp``), which the bench simulates from their schematics because an extracted core is one flat cell. The pull-down sees SENSE fall at 2 and 4 mV/ns for 100 ns and at 30 mV/ns for 10 ns with V2 held. The onsets of the two slow ramps give tau_u and pd_th (where the slow onset comes no later than twice the faster one, the node holds its level over the ramps and tau_u is 10 us), the 4 mV/ns ramp's rise to 63 % of its peak gives pd_gain, and the fast ramp's peak, with 2 % to spare, gives pd_max. The release sees SENSE step up by 80, 120 and 200 mV with V2 and VFF held. The detector's gate after the 80 mV step gives tau_h from its decay, the first two plateaus give pu_gain and pu_th, the third pu_max, and the VFF plateau gives pu_vff. i_core is the current into the core's VOUT pin at the operating point.

Values
~~~~~~

The table below was printed before the V2 pull-down, the release pull-up and the standing current were added to the circuit and the model, and has not been rerun since; the model bench of ``signoff run signoff/ldo.toml`` prints the present parameters at tt (Results of the README). The table below was printed by ``signoff sim signoff/ldo.toml model --corner tt,slow_hot,slow_cold,fast_cold,fast_hot --out build/sweeps/model -j 1`` (extracted core with schematic output, divider and control).

.. list-table::
   :header-rows: 1
   :widths: 30 40 15 15

   * - parameter
     - source
     - tt
     - slow_hot
   * - gm1 (uS)
     - FB and VOUT to GA
     - 29.7
     - 22.0
   * - R1 (MOhm)
     - FB to V2 pole
     - 43.0
     - 35.5
   * - C1, c_drive (pF)
     - V1 loading at 10 kHz and 1 MHz
     - 0.36, 4.78
     - 0.35, 5.29
   * - Cm, Ct (pF)
     - drawn MIM pairs
     - 12.0, 12.0
     - 13.2, 13.2
   * - i1_max (uA)
     - VOUT current after FB steps
     - 4.49
     - 3.99
   * - gm2 (uS)
     - FB to V2 and to VOUT
     - 134
     - 105
   * - i2_low, i2_high (uA)
     - FB sweep
     - -10.8, 30.5
     - -10.8, 28.8
   * - R2 (MOhm)
     - V2 admittance at 1 mHz
     - 0.88
     - 0.64
   * - c2_off, c2_on, CP (pF)
     - output block gate at no load and 20 mA
     - 3.28, 6.60, 12.6
     - 3.32, 6.48, 14.0
   * - Cout (pF)
     - VOUT's own current at 10 kHz, less CP's part, at no load and 20 mA
     - 2.08
     - 3.69
   * - gmt (uS), SA conductance (uS)
     - GA to V2
     - 408, 39.5
     - 313, 31.6
   * - i_SA (uA)
     - booster A's gate at 0 V
     - 17.4
     - 17.4
   * - ka (mA/V2)
     - GA step
     - 6.75
     - 4.09
   * - gda, tau_da (us)
     - VOUT to GA at 300 kHz
     - 3.56, 0.50
     - 3.41, 0.69
   * - ga_max (V)
     - GA peak after the VOUT drop
     - 10 (no limit seen)
     - 0.96
   * - isb (uA), gmb (uS), Cb (pF)
     - GB to V2 and VFF
     - 8.47, 205, 7.18
     - 7.82, 140, 7.58
   * - gdb
     - VOUT to GB at 300 kHz
     - 1.76
     - 1.69
   * - pass V_T (V), nU_T (mV), I_S (mA)
     - pass gate sweep
     - 0.595, 37.6, 0.570
     - 0.512, 53.2, 0.608
   * - pass lambda (1/V)
     - pass drain sweep at 20 mA
     - 0.022
     - 0.40
   * - ff_ratio
     - VFF sweep
     - 3.61
     - 3.50

These parameters are design values, not extracted: v1_rest (1.0 V), vsa_rest and vsb_rest (0.15 V), beta_low (6/5 of the measured beta_high), the headroom knee (0.1 V), the bias pin's 350 kOhm, CF (8 pF) and VFF's own 0.3 pF. EN only scales the pass and feed-forward currents.

Note that the fit of booster A's node gives 9.8 pF at SA (10.5 pF at slow_hot), below the 12 pF of the drawn Ct pair. The model takes the drawn pair because the undershoot depends strongly on it, and prints the fitted value as sa_node_pf. At slow_hot the drain sweep reaches into the triode region, so lambda there also carries the knee.

Agreement
---------

The locked row model_agreement compares the model's undershoot with the transistors' on the loadstep testbench's rising edge (0 to 20 mA in 100 ns into 100 pF, 1.2 V setting). The transistor run stops 3 us after the edge. The model runs the whole step, and its settling is taken as in the loadstep testbench (12 mV band, worst of both edges). The model's phase margin is the worst of both settings at 1 mA and 100 pF, broken at the output.

These rows, like the sweeps and the reach tables below, come from the design before the pull-down and the release pull-up and have not been rerun. The rows were printed by ``signoff sim signoff/ldo.toml model --corner tt,slow_hot,slow_cold,fast_cold,fast_hot --out build/sweeps/model -j 1``, the run that ``make sweep-load`` starts (model, against the extracted core).

.. list-table::
   :header-rows: 1

   * - corner
     - transistors (mV)
     - model (mV)
     - error (%)
     - model settling (us)
     - model phase margin (deg)
   * - tt
     - 167.2
     - 148.6
     - 11.1
     - 4.68
     - 60.3
   * - slow_hot
     - 282.1
     - 267.2
     - 5.3
     - 10.2
     - 64.6
   * - slow_cold
     - 147.5
     - 153.0
     - 3.8
     - 5.60
     - 61.5
   * - fast_cold
     - 144.0
     - 124.3
     - 13.7
     - 3.29
     - 59.9
   * - fast_hot
     - 236.4
     - 263.5
     - 11.5
     - 12.4
     - 65.5

The locked row holds at tt (at most 20 %), and the error stays within 14 % at the other corners, where no row limits it. The stretch rows model_undershoot and model_settling miss at most corners, as the transistors' own undershoot and settling rows do. The model's settling exceeds the transistors' at slow_hot (10.2 us against 7.1 us). The cause has not been traced; bounding V1 and V2 by the rails (Headroom, above) moved it by less than 0.1 us. The model's settling at tt (4.7 us) lies close to the transistors' 4.5 us. Its phase margin is optimistic. At tt, 1 mA, 100 pF and 1.2 V the stability testbench gives 50.5 degrees on the transistors (``signoff sim signoff/ldo.toml stability --corner tt``), against the model's 60.3 degrees.

Reach of the undershoot row
---------------------------

``make reach`` runs the model bench at slow_hot and tt into ``build/reach``, then reruns the model's undershoot step with entries of the card scaled by the factors in ``benches/reach.cases`` (``benches/reach.tcl``). The table below is from one such run on this tree, after the model gained its headroom limits (model, parameters from the extracted core).

.. list-table::
   :header-rows: 1

   * - case
     - card changes
     - slow_hot (mV)
     - tt (mV)
   * - as extracted
     - none
     - 267.2
     - 148.6
   * - drive gain x2
     - gda x2
     - 211.8
     - 95.1
   * - drive gain x4
     - gda x4
     - 180.4
     - 56.1
   * - drive gain x16
     - gda x16
     - 176.3
     - 19.9
   * - drive swing x3
     - ga_max x3
     - 246.8
     - 148.6
   * - drive gain and swing x3
     - gda x3, ga_max x3
     - 133.3
     - 70.2
   * - booster x4
     - ka x4, gmt x2
     - 259.0
     - 145.1
   * - drive gain and booster x8
     - gda x8, ka x8, gmt x2
     - 165.1
     - 33.5
   * - CP x0.75
     - cp x0.75
     - 232.8
     - 127.1
   * - drive gain x4, CP x0.75
     - gda x4, cp x0.75
     - 136.0
     - 47.2
   * - pass gate capacitance x0.5
     - c2_off, c2_on x0.5
     - 228.1
     - 122.6
   * - stage 2 current x2
     - i2_low, i2_high x2
     - 259.9
     - 143.5

In the model, drive A's gain from V1 to booster A's gate is the strongest lever, and at tt doubling it would meet the undershoot row. At slow_hot the booster's gate can rise only 0.96 V above its rest before it meets VIN = 1.6 V (ga_max), and with that swing no gain of the drive and no size of booster A reaches 150 mV. Only a smaller CP added to a four-times drive gain does, and CP at 6 pF has already cost the phase margin row (Undershoot: the Miller capacitor CP, among the attempt records).

The drive gain did not carry over to the transistors. On the schematic core at slow_hot, a larger RA, twice the drive current and twice the drive current with a wider replica each raised the undershoot, from 280 mV to between 310 and 420 mV (Undershoot: pass device bias and drive A). Each of these raises GA's rest level, which takes swing from booster A's gate, and the model's fixed ga_max does not follow it. The model's sensitivities are therefore a guide to where the undershoot is lost and not a design of their own.
