Trim logic
==========

The one-time trim moves the feedback divider's tap along a fine ladder to cancel a part's own output error. The code is found once for each part, at 27 C and VIN = 3.3 V at production test. The open kit has no fuse or OTP cell, so the IP holds no non-volatile store: the host keeps both settings' codes in the chip's own non-volatile memory and writes them into the trim register at every power-up. The register (``rtl/trim.sv``, module ``trim``) is synthesised on the kit's 1.2 V standard cells and runs from VDDD.

The fine ladders, the level shifters that take the code from VDDD into the regulator's VIN domain, and the VDDD-good detector are not built yet. Until they are, the regulator runs at its nominal tap and its error is the untrimmed one.

Register
--------

The register holds two 5-bit codes, one for each output setting, in two's complement from -16 to +15 ladder steps. A positive code moves the tap up the string, so it lowers VOUT by that many steps. The code passed to the ladder is offset binary (position 0 to 31), and a cleared register gives position 16, the nominal tap, which divides exactly as the untrimmed divider does. RANGE selects which setting's code reaches the ladder. Its level reaches the logic as ``range_high`` at VDDD.

A load is accepted once after each reset. Every later load is ignored until TRIM_RST_N is asserted again, so a glitch on the serial lines cannot move a trimmed output. A rejected frame does not set the lock, and the host can send it again.

.. list-table::
   :header-rows: 1
   :widths: 18 12 18 52

   * - port
     - direction
     - level
     - function
   * - ``trim_clk``
     - input
     - 0 or VDDD
     - serial clock TRIM_CLK, rising edge, up to 20 MHz
   * - ``trim_rst_n``
     - input
     - 0 or VDDD
     - TRIM_RST_N, asynchronous, low clears both codes and the lock; the host holds it low while VDDD rises
   * - ``trim_data``
     - input
     - 0 or VDDD
     - TRIM_DATA, sampled on the rising edge of TRIM_CLK while TRIM_LOAD is low
   * - ``trim_load``
     - input
     - 0 or VDDD
     - TRIM_LOAD, high on one rising edge of TRIM_CLK after a frame to load it
   * - ``range_high``
     - input
     - 0 or VDDD
     - RANGE's level, high for the 1.2 V setting
   * - ``tap[4:0]``
     - output
     - 0 or VDDD
     - ladder position of the selected setting, offset binary, 10000 nominal

Serial frame
------------

A frame is twelve bits, shifted first bit first on rising edges of TRIM_CLK with TRIM_LOAD low. TRIM_LOAD is then held high over one more rising edge. The load is accepted only if exactly twelve bits were shifted since the last load or reset, the start bit is 0, the check bit makes the number of ones in the frame odd, and the lock is open. Since the frame has an even length, twelve equal bits, as from a data line stuck at either level, fail the check.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - bits
     - content
   * - 1
     - start bit, 0
   * - 2 to 6
     - the 1.2 V setting's code, most significant bit first
   * - 7 to 11
     - the 1.0 V setting's code, most significant bit first
   * - 12
     - check bit, odd parity over all twelve bits

The host changes TRIM_DATA and TRIM_LOAD on the falling edge of TRIM_CLK, and releases TRIM_RST_N in step with TRIM_CLK, since the release is timed for recovery and removal.

Verification
------------

``benches/trim_logic.tcl`` runs the self-checking testbench ``benches/trim_logic/testbench.sv`` in Icarus around the RTL and a model of the regulator's output at the tap (``model/ldo_dc.sv``). The model adds a part's own error to the setting and subtracts one ladder step of 1.2 mV, the largest step that the ladder may have, per position above the nominal one. The testbench plays the production search: it reads each part's error at the nominal tap, sends the nearest code, and checks that the trimmed output lies within half a step of the setting, or at the ladder's end with the rest of its error for parts of up to 30 mV. It also checks the write-once lock, rejected frames (a wrong check bit, eleven and thirteen bits, no bits, all zeros, all ones, a start bit at 1), a reset inside a frame and the selection by RANGE. Its reset test holds TRIM_RST_N low with TRIM_DATA and TRIM_LOAD unknown, then releases it and, with TRIM_LOAD low, clocks unknown data for fourteen cycles, and counts every unknown or floating bit of ``tap`` at both settings. The bench prints ``failures`` and ``reset_unknown_outputs``, which the rows trim_logic_failures and trim_reset_unknowns of ``signoff/ldo.toml`` judge.

The test ``tests/trim_logic.test.tcl`` runs the same bench on copies with deliberate bugs from ``tests/cases/trim_logic`` and checks each count, and the planted fault ``tests/faults/trim_nominal_code.patch`` drops the offset to binary, so that a cleared register selects an end of the ladder.

Implementation
--------------

``flow/run.tcl`` takes the RTL through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2, ``flow/config.mk`` and ``flow/constraint.sdc``) on one core with a fixed seed, into ``build/flow`` (``make flow``) or the sign-off run's folder. It then reads the route's violations from the router's report and log, and the worst setup and hold slack of the routed design with its extracted parasitics at two corners, one Liberty loaded at a time, with a derate of 1.05 on late and 0.95 on early paths. TRIM_CLK is constrained at 50 ns, and TRIM_DATA, TRIM_LOAD, TRIM_RST_N and ``tap`` have 15 ns of the period outside the block. ``range_high`` only selects which code drives ``tap``, and no register samples it, so no path from it is timed. The flow repairs against the kit's Liberty of both corners. Its synthesis maps to the platform's own typical Liberty, an older revision of the same cells.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - result
     - limit
   * - violations after detailed route
     - 0
     - 0
   * - worst slack, slow corner (1.08 V, 125 C)
     - 0.472 ns
     - at least 0
   * - worst slack, fast corner (1.32 V, -40 C)
     - 0.196 ns
     - at least 0

The figures come from ``signoff sim signoff/ldo.toml trim_flow --corner tt`` on this RTL (the routed logic, with the flow's extracted parasitics), and the sign-off run of the clean-clone CI read the same. The worst slack at both corners is the hold of a register that feeds itself back (a bit of the count at the slow corner and of a code at the fast one). The design is 140 um square, the smallest die that the platform's power ring allows.
