wolframcup datasheet
====================

wolframcup is one channel of a dual-range gated charge integrator for a beam-current monitor. It reads a tungsten Faraday cup at picoampere level on IHP SG13G2. The detector current flows into a summing node (``iin``) held at the 1.5 V reference by a folded-cascode OTA with a PMOS input pair. One 1 pF cap_cmim unit integrates in the low range (1 pC for a 1 V swing) and all eight units integrate in the high range (8 pC). A T-configuration reset switch clears the feedback capacitance, and a second T cell switches the seven extra units. A PMOS source follower with its bulk tied to its source drives the ADC sampling load. A beta-multiplier bias feeds the OTA and the follower. A 1.2 V sequencer, written in SystemVerilog for the kit's standard cells, drives every switch through level shifters and runs the window from the ``gate`` input. The analog path uses 3.3 V sg13_hv devices.

A read is double-sampled. The ADC samples ``vout`` at the fall of ``sample`` and again at the fall of ``hold``, and the charge is the difference times the feedback capacitance over the follower's gain. Positive input current moves ``vout`` down.

Block diagram
-------------

::

                    vref 1.5 V ───────────────┬──────────────────┐
                                              │ s3               │ s2
    detector        sum ──TG1──m1──TG2── out  │   sum ──TGa──m2──TGb── p1
    10 pF || 100 G   │     (reset T cell)     │       (range T cell)   │
    iin ─────────────┤                                               7 x 1 pF
                     ├── C0 1 pF ────────────────── out ─────────────┘
                     └── (-) OTA (+) ── vref
                             │
                            out ── PMOS follower ── vout ── ADC sampling load
    bias: beta multiplier + start-up ──> OTA, follower
    clk, en, gate, range_hi ──> sequencer (1.2 V) ──> kit buffers ──> level shifters x5 ──> switches, pd

The PMOS of TG1, TGa and TGb sit in n-wells tied to ``vref``, so their junctions at the summing node have no bias. s3 and s2 hold the midpoints of the two T cells at ``vref`` while the cells are open, so TG1 and TGa see only the OTA offset across them.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 8 12 68

   * - Port
     - Dir
     - Level
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 3.3 V, 0
     - analog supply
   * - ``vddl``
     - supply
     - 1.2 V
     - sequencer and kit buffers
   * - ``vref``
     - in
     - 1.5 V
     - reference of the summing node
   * - ``iin``
     - in
     - 1.5 V
     - summing node, detector input
   * - ``vout``
     - out
     - 1.10 to 2.37 V
     - follower output to the ADC. The range of each corner is in the characteristics
   * - ``clk``
     - in
     - 1.2 V
     - sequencer clock, 10 MHz
   * - ``rst_n``
     - in
     - 1.2 V
     - sequencer reset, asserted low, asynchronous assertion
   * - ``en``
     - in
     - 1.2 V
     - 1 wakes the channel, 0 powers it down after the current window
   * - ``gate``
     - in
     - 1.2 V
     - beam gate, synchronised. Its level starts a window and its fall ends it
   * - ``range_hi``
     - in
     - 1.2 V
     - 1 selects the high range, taken only while the reset is closed
   * - ``sample``
     - out
     - 1.2 V
     - 3-clock strobe after s3 closes. The ADC takes the first read at its fall
   * - ``hold``
     - out
     - 1.2 V
     - 4-clock strobe after the window. The ADC takes the last read at its fall

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - ``vdd``
     - 3.0
     - 3.3
     - 3.6
     - V
   * - ``vddl``
     - 1.08
     - 1.2
     - 1.32
     - V
   * - ``vref``
     -
     - 1.5
     -
     - V
   * - junction temperature
     - -40
     - 27
     - 85
     - C
   * - ``clk``
     -
     - 10
     -
     - MHz
   * - detector capacitance at ``iin``
     - 6
     - 10
     - 10
     - pF
   * - ADC sampling load on ``vout``: switch and capacitor
     -
     - 1 kOhm, 2 pF
     -
     -

The corners of every figure below are tt (27 C, 3.3 V, ``vddl`` 1.2 V), slow (ss devices, -40 C, 3.0 V, ``vddl`` 1.08 V, resistors and capacitors at their worst case) and fast (ff devices, 85 C, 3.6 V, ``vddl`` 1.32 V, resistors and capacitors at their best case).

.. include:: characteristics.rst

.. image:: proof.png

The proof runs the sequencer inside ngspice from the bench clock, with 10 pA for 1 ms in each range, and reads both windows as the ADC would. The ADC sample sits 1 to 3 mV above ``vout`` after each strobe, from the charge of its own switch. That step is in both samples of a read, but it grows with the level, so a read through the bench's ADC is 0.3 to 0.4% larger than the same read of ``vout`` (``adc_gain`` in the characteristics).

Window timing
-------------

The sequencer counts clocks of ``clk``. ``en``, ``gate`` and ``range_hi`` pass through two-flop synchronisers, so each takes effect 2 to 3 clocks after it moves. The times below are in clocks from the input edge that starts them, as the sequencer's testbench (``seq_bench``) checks them at five phases of the input against the clock.

.. list-table::
   :header-rows: 1
   :widths: 55 25 20

   * - Event
     - After
     - Clocks
   * - reset opens (TG1 and TG2 open)
     - ``gate`` rises, reset closed for 16 clocks or more
     - 2 to 3
   * - s3 closes
     - reset opens
     - 1
   * - ``sample`` rises
     - s3 closes
     - 1
   * - ``sample`` falls, first read
     - ``sample`` rises
     - 3
   * - ``sample`` falls
     - ``gate`` rises
     - 7 to 8
   * - ``hold`` rises
     - ``gate`` falls, or ``en`` falls in a window
     - 2 to 3
   * - ``hold`` falls, last read
     - ``hold`` rises
     - 4
   * - s3 opens
     - ``hold`` falls
     - 1
   * - reset closes
     - s3 opens
     - 1
   * - earliest next opening of the reset
     - reset closes, or the last range change after WAKE
     - 16

::

    clk      _‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾
    gate     ______‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾__________________________
    reset    ‾‾‾‾‾‾‾‾‾‾‾‾____________________________________________________‾‾‾‾‾‾‾‾
    s3       ______________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾__________
    sample   ________________‾‾‾‾‾‾__________________________________________________
    hold     ____________________________________________________‾‾‾‾‾‾‾‾____________
    beam     ________________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾____________________________

The diagram is taken from an Icarus run of ``rtl/sequencer.sv``, one character to 50 ns, with ``gate`` rising 20 ns after a clock edge and falling 2 us later. ``reset`` high is the reset closed.

The beam must start after ``sample`` falls, which is at most 8 clocks (800 ns) after ``gate`` rises when the reset has already been closed for 16 clocks. ``gate`` must therefore lead the beam by at least 8 clocks. Charge that arrives during ``hold`` is integrated too, since the channel has no input switch, so the beam should end before ``gate`` falls. A ``gate`` that rises while the reset is still counting, in WAKE or in the exit from HOLD, is held pending and served once the count allows it. A ``gate`` that falls while ``sample`` is high ends the window only after the strobe, so that every window has both reads.

The range is taken only while the reset is closed, with s2 and the high-range switch one clock apart (break before make), and every change after WAKE restarts the 16-clock reset count. The range taken in WAKE is followed only by the rest of WAKE. ``range_hi`` moving during a window takes effect after that window.

ADC load
--------

``vout`` is the source of a PMOS follower, 0.78 V above ``out`` at tt. Its reset level is 2.21 to 2.37 V over the corners, and 1 pC in the low range takes it 0.90 to 1.10 V lower, down to 1.11 V at fast (output range in the characteristics, CI run of 2c8727f). An ADC on ``vout`` must take 1.10 to 2.37 V, with mismatch and the pedestal on top. Every bench loads it with a sampling switch of about 1 kOhm (an HV NMOS and PMOS pair, ``benches/adc.spice``) and 2 pF. The follower settles that load from 1 V away to within 0.1 mV in 35 to 64 ns over the corners (row ``adc_settling``, drawn follower and bias), well inside the 3 clocks of ``sample``. Closing the sampling switch kicks ``vout`` and, through the follower's gate capacitance, ``out`` and the summing node, and the integrator took 200 ns at tt and 300 ns at slow to come back within 20 uV in a scratch bench (design failures, first read of a window). That is why ``sample`` lasts 3 clocks and the beam must start after it.

A testbench that co-simulates the sequencer with ngspice's d_cosim should give the XSPICE bridges into the channel's control pins edges of 1 ns or longer. With 100 ps edges the solver stopped at reltol 1e-5 in 4 of 24 seeded window trains, each time where a sequencer output began its edge, while the same edge from a voltage source ran through (design failures, window train stopped by the sequencer's output edges). The channel's kit buffers regenerate every control edge, so the input edge only shifts the switches by about half a nanosecond.

Power-down and wake
-------------------

With ``en`` low the sequencer sleeps with its clock gated, the bias, OTA and follower are powered down, the reset T cell is closed, and a small NMOS in the OTA clamps ``out`` to ``vref``. The feedback capacitors therefore stay cleared however long the channel sleeps. When ``en`` rises, ``pd`` falls 2 to 3 clocks later and the reset stays closed for 12 more clocks (WAKE), while the bias starts and the OTA and the follower settle. ``range_hi`` is taken two clocks into WAKE, so a high-range wake settles inside WAKE too. With ``gate`` raised together with ``en`` the reset opens 1.50 us after ``en``, and ``vout`` is within 1 mV of its reset level 0.86 to 1.17 us after ``en`` (rows ``wake_open`` and ``wake``, CI run of 2c8727f). When ``en`` falls during a window, the window ends as if ``gate`` had fallen, ``hold`` gives the last read, the range returns to low with the reset closed, and only then does ``pd`` rise.

Detector capacitance
--------------------

Every bench holds a detector of 10 pF with 100 GOhm at ``iin``. Every read of this datasheet was taken with 10 pF. A Faraday cup on a cable adds the cable's capacitance, about 100 pF a metre of coaxial cable. A smaller detector raises the integrator's feedback factor and its loop crossing, and a larger one raises the noise gain of the OTA and slows the summing node's settling while the reset is closed. The sweep of doc/detector.rst (``make detector``, outside CI) gives the reset's residue, the output noise, the input charge noise and the phase margins for 1 to 1000 pF at every corner. Its figures below come from the extracted macro (the loop deck from the extracted leaves), on the tree of commit f8e98cc with the detector sweep's working changes.

Below 6 pF the integrator's phase margin falls under 60 deg (59.1 deg at 5 pF at fast in the sweep, and 63.9 deg at 6 pF in a loop run on commit 5673128), and with 1 pF the reset leaves up to 19.2 mV after a full-scale window (slow). The low-range output noise grows roughly as the square root of the detector capacitance, a little faster above 100 pF, and passes the 0.5 mV of the specification between 10 and 20 pF at tt and fast (0.50 and 0.60 mV at 20 pF).

The residues below are ``vout`` 0.4 to 0.7 us after the reset reopens, with the switches driven by bench sources and the ADC switch held closed, and are not reads. With 450 pF a double-sampled read through the ADC load fails. The integrator has not recovered from the ADC's kick when ``sample`` falls, the first window after a wake opens before the summing node has settled, and with the sequencer's own timing the shortest reset leaves more than 1 mV at fast. In the regate deck the shortest reset (16 clocks, 1.6 us) leaves a full-scale high-range window (8 pC) within 1 mV at every corner with up to 450 pF, which is a 10 pF cup on about 4.4 m of such cable, and 460 pF leaves -1.02 mV at slow. With 450 pF the low-range output noise is 2.29 to 3.52 mV rms, or 2.5 to 3.2 fC at the input. The residue grows steeply with the capacitance, from under 0.1 mV at 200 pF to about 10 mV at 1000 pF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest detector within 1 mV (``vout`` 0.4 to 0.7 us after the reopening), pF
     - Residue there (mV)
     - Next swept detector (pF)
     - Residue there (mV)
     - Low-range output noise at 450 pF (mV rms)
   * - tt
     - 480
     - -0.92
     - 500
     - -1.16
     - 2.91
   * - slow
     - 450
     - -0.90
     - 460
     - -1.02
     - 2.29
   * - fast
     - 500
     - -0.54
     - 700
     - -3.37
     - 3.52

A longer reset lowers the residue. The reset stays closed while ``gate`` is low and for at least 16 clocks: it closes 8 to 9 clocks after ``gate`` falls and opens 2 to 3 clocks after ``gate`` rises (Window timing above). Holding ``gate`` low between windows for at least 71 clocks (7.1 us at 10 MHz) therefore gives a reset of at least 64 clocks, at the cost of that dead time. The sequencer can instead be rebuilt with ``RESET_CLOCKS`` set to 64 in ``rtl/sequencer.sv``, which holds every reset for at least 64 clocks whatever ``gate`` does. The regate deck with a 6.4 us reset (``signoff sim signoff/wolframcup.toml regate --corner CORNER --at cdet=1000p --at t_reset=6.4u`` on the same tree) left -0.31, -0.03 and 0.24 mV at slow, tt and fast with 1000 pF, while a 3.2 us reset left -1.15 mV at slow with 700 pF. These residues come from the same deck and instants as the table's, and a read with such a detector fails as above. A longer reset does not lower the noise, which with 1000 pF is 3.8 to 5.9 mV rms (4.3 to 5.4 fC at the input).

.. image:: detector.png

With a large detector the integrator also settles more slowly after the beam stops. In the same regate runs ``out`` was still moving 0.6 us after the current ended with 1000 pF, and its lowest level in the window rose from 0.508 V at 10 pF to 0.554 V at 450 pF at tt. The read of a window whose ``hold`` follows the end of the beam within a few clocks was not swept against the detector.

Error model
-----------

The Python package ``model`` gives a read from parameters that its bench (``model``, a command bench of ``signoff/wolframcup.toml``) measures in block runs at each corner: the low- and high-range capacitance and the leakage into ``sum`` from the extracted core, the gain and offset of the OTA, the gain and offset of the follower, the gain of the bench's ADC load, the pedestal of each range from the channel, and the output noise spectrum from ``.noise``. A double-sampled read of a charge Q over a window T is

.. math::

   V_{read} = G_{fol} \, \frac{Q + I_{leak} T}{C_f} \Big/ \left(1 + \frac{C_{in} + C_f}{A \, C_f}\right)

with the leakage I_leak from the core's junctions less the OTA offset over the 100 GOhm of the detector, and C_in the detector's 10 pF with the core's capacitance at ``sum``. The pedestal is the step of a single-ended output and is never part of a read. The same bench runs one low-range window of 10 pA for 1 ms on the transistors, with bench-driven controls, reads it through the ADC load, and prints the model's read times the ADC's gain less the transistors' read as ``err_mv`` (row ``model_agreement``, 0.005 to 0.006 mV in the CI run of 2c8727f). The records too long for CI, such as the read error from 1 pA to 10 nA in both ranges and against the window length from 10 us to 10 ms, are in ``doc/model_records.rst``.

.. image:: read_error.png

.. image:: noise_spectrum.png

.. image:: pedestal_corners.png

Layout
------

The channel is one drawn macro, ``channel``, of 350 x 342 um, placed and routed by ``layout/channel.py`` from the drawn analog blocks and the kit's ``sg13g2_buf_1`` and ``sg13g2_inv_1`` cells, with a LEF abstract written by the same script. The sequencer is not part of it and is placed beside it by the chip's own flow. The macro passes the kit's DRC, Magic extraction, netgen LVS and signoff's abstract check in ``signoff/channel.toml``, and every bench of the channel simulates its flat extraction, with the fingers of each transistor merged into one device and every extracted capacitor kept.

.. image:: channel_layout.png

The core sits in the lower right with its switches to the left of the capacitor array. ``iin`` runs on TopMetal1 from its pin at the top edge straight down to the OTA's inverting input and on to the core's summing node, between ``vss`` shields on TopMetal1, over a ``vss`` Metal5 plate and under ``vss`` TopMetal2. The OTA sits above the core, its two boosters above the OTA and mirrored about the input pair's axis, on either side of ``iin``. The five level shifters stand in a column on the left with the kit's buffer and inverter at each input, fed from a ``vddl`` strap, and the bias and the follower are on the right. A ``vss`` ring outside a ``vdd`` ring runs round the edge, on Metal3 at the sides and Metal4 at the ends.

No chip wire and no power stripe may cross the macro on any layer, and the abstract obstructs the whole outline on every layer from Metal1 to TopMetal2 except the pins and their spacing. A 100 um chip line across ``iin`` would add about 8 fF to the summing node, and a 1.2 V edge on it about 10 fC to a read. Supplies connect at the ``vdd`` and ``vss`` pins, and the sequencer's outputs at the control pins on the left edge.

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 30 36

   * - Pin
     - Dir
     - Layer
     - Place (um, lower left of the macro at 0, 0)
     - Connection
   * - ``iin``
     - in
     - TopMetal1
     - top edge, x 152.3 to 154.5
     - detector, brought to the pin on TopMetal1 away from switching lines
   * - ``vout``
     - out
     - Metal4
     - right edge, y 217.0
     - ADC input
   * - ``vref``
     - in
     - Metal2
     - left edge, y 159.4
     - 1.5 V reference
   * - ``rst``, ``s3``, ``hi``, ``s2``, ``pd``
     - in
     - Metal2
     - left edge, y 45.7, 69.7, 93.7, 117.7 and 141.7
     - sequencer outputs of the same names, 1.2 V
   * - ``vddl``
     - supply
     - Metal2
     - left edge, y 154.9 to 155.9
     - 1.2 V supply of the kit's cells
   * - ``vdd``
     - supply
     - Metal2
     - left edge, y 12 to 16, on the inner ring
     - 3.3 V analog supply
   * - ``vss``
     - supply
     - Metal3
     - left edge, y 2 to 340, the outer ring's side
     - ground

The drawn blocks inside the macro are each signed off alone as well, in a configuration of their own. The plots below are drawn at one scale (4 pixels a micrometre) by ``make layout_plots``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Block
     - Size
     - Placement
   * - core
     - 249 x 168 um
     - eight cap_cmim units in a 3 x 3 array at a 34 um pitch, C0 in the centre and the spare position a dummy, inside a ring of 16 dummy units with both plates on ``vss``. A ``vss`` guard on TopMetal1 fences C0 from the p1 plates, so the parasitic from ``sum`` to ``out`` and p1 is 2.48 fF. The ten switch transistors stand in one row inside a substrate-tie ring
   * - ``ota_core``
     - 134 x 98 um
     - the input pair as two units a side of eight 31.25 um fingers in A B B A with end dummies, in its own well tied to ``tail``, the folding sinks interdigitated, the mirrors and cascodes in pairs
   * - ``gain_boost``
     - 27 x 42 um
     - one cell, placed twice by the OTA, mirrored
   * - ``follower``
     - 115 x 54 um
     - the reference in the middle of its eight source units with end dummies, the follower PMOS in its own well tied to ``vout``, both rppd resistors between dummy strips, and the 2 pF filter cmim
   * - ``bias``
     - 113 x 33 um
     - the NMOS mirror as sixteen 2 um units in one row, D B O B A B F B B F B A B O B D (A ``xn1``, B ``xn2``, O and F the outputs to the OTA and the follower, D dummies), the rppd resistor between dummy strips in the corner away from the start-up devices, and ``xp3`` and ``xp4`` as one B A A B diffusion with end dummies
   * - ``lshift``
     - 27 x 18 um
     - one cell, placed five times. The latch pair shares its source in the middle of each row, with the two output paths at equal distances on either side, and ``y`` and ``yb`` run the whole width on tracks of equal length

.. image:: core_layout.png

.. image:: ota_core_layout.png

.. image:: gain_boost_layout.png

.. image:: follower_layout.png

.. image:: bias_layout.png

.. image:: lshift_layout.png

The benches that call a block alone simulate the OTA and the follower with each transistor's fingers merged into one device, and the core, the bias and the level shifter as Magic extracts them. Magic's own netlist of the macro reads about 0.037 pA more leakage out of ``sum`` than the merged one. The difference is rounding in the solver across the 55 mOhm series resistor of C0's kit model, which is integrated on C0 and follows the order of the solver's matrix, and not a current of the circuit (README, merged and Magic's netlists), so every leakage figure carries an error of up to about 0.04 pA. The sequencer has been placed and routed by the kit's stock flow for its timing rows only.

Symbol and testbench
--------------------

The macro has an xschem symbol, ``xschem/channel.sym``, with one pin for each port and the channel subcircuit as its netlist (``spice_sym_def`` includes ``circuits/channel.spice``, so xschem orders the pins by the subcircuit's own port list). ``xschem/xschemrc`` reads the kit's xschem settings with ``PDK`` set to ihp-sg13g2 and adds the folder and the project's root to the symbol path, so the symbol is placed beside the kit's symbols. The control pins ``rst``, ``s3``, ``hi``, ``s2`` and ``pd`` are on the left with ``iin`` and ``vref``, ``vout`` on the right, ``vdd`` and ``vddl`` on top and ``vss`` below.

The testbench ``xschem/channel_tb.sch`` holds one low-range window of 10 pA for 1 ms with the benches' fixture: the supplies ramped from zero, ``vref`` through 100 Ohm, the detector of 10 pF with 100 GOhm returned to ``vref``, the 10 MHz clock with 10 ns edges through 100 Ohm, the sequencer co-simulated in a code block with its outputs through 10 Ohm of wiring and 100 Ohm into the control pins, and the ADC sampling load (``xschem/adc_load.sym``). ``make`` netlists it with xschem into ``build/xschem/channel_tb.spice``. ``signoff/channel.toml`` runs that deck on the extracted macro at tt, where signoff supplies the kit's models, the corner and Magic's netlist of the macro in place of its schematic, and the row ``testbench_read`` holds the double-sampled read to 9.5 to 10.5 fC. It read 9.894 fC in the CI run of commit 9022802. A symbol with the names of its ``rst`` and ``s3`` pins swapped reads -0.047 fC in the same run and misses the row (planted fault ``symbol_rst_s3_swapped``). The deck takes the kit's models, ``vdd``, ``vddl``, the temperature and the project's root (``$ROOT``, in the path of the co-simulated sequencer) from signoff, as every bench of the project does, and was not run with ngspice alone.

Open items
----------

Every row of the specification is met at every corner in the CI runs of 2c8727f, 9022802 and eb0b592, and ``signoff/bias.toml``, ``signoff/channel.toml``, ``signoff/core.toml``, ``signoff/follower.toml``, ``signoff/lshift.toml`` and ``signoff/ota.toml`` are signed off. ``signoff/wolframcup.toml`` ends in SIGNOFF OPEN for one reason. The planted slip that puts the wells of the TG1 and TGa PMOS at ``vdd`` moves the model's leakage to 0.43 to 1.15 pA at 85 C, which does not fail the 2 pA row that it was aimed at. It stays in ``signoff/pending`` as a listed miss, and the same patch is caught by the model's leakage budget of 0.5 pA.

Every figure of the channel comes from the drawn macro's flat extraction. The loop's phase margins are taken with the OTA's leaves joined by the loop deck's estimate of 25 fF a net, which the macro's rows show to bound the drawn routes. A detector below 6 pF leaves the integrator under 60 deg of phase margin, and every read was taken with 10 pF. With a larger detector a read fails (Detector capacitance). The noise figure is a ``.noise`` estimate at the integrating operating point, because ngspice has no periodic noise analysis. The sequencer's timing comes from the stock flow with one extraction of its wiring for both corners.
