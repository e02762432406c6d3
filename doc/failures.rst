Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made.

Level shifter output skew
-------------------------

The first level shifter took ``y`` and ``yb`` from inverters on the two sides of the latch. Their edges were 0.6 to 0.8 ns apart at every corner (``signoff sim ... ls`` in a scratch bench, tt, slow and fast), against the 100 ps aim, because the latch node that rises waits for the cross-coupled PMOS to turn on, while the one that falls is pulled down at once by its input. Stronger pull-ups with wider inputs cut the skew to 50 to 160 ps but stopped the latch from flipping at the slow corner, where the inputs see 1.08 V. Both outputs are now taken from the same latch node, one through an always-on pass gate and an inverter and the other through two inverters, so that the two paths have about the same delay. The skew is 55 to 67 ps at tt, slow and fast.

Reset switch leakage at the fast corner
---------------------------------------

The PMOS of TG1 and TGa had their wells at ``vdd``, so their drain junctions at the summing node were reverse-biased by 1.8 V. At 85 C they leaked 0.44 pA each at tt and 1.7 pA each at fast, about 3.4 pA into the summing node against the 2 pA row (the leakage bench read 0.87 pA at tt, 85 C). Both PMOS now sit in a well tied to ``vref``, so that the junction at the summing node has no bias, and were resized to 1.6 um to cancel the NMOS channel charge with the lower threshold. The leakage bench reads -0.015 pA at fast, 85 C.

Operating point of the whole channel
------------------------------------

An operating point of the channel with its kit buffers, level-shifter latches and integrator failed in 23 of 30 mismatch samples at tt ("timestep too small" with every node at NaN), while each block alone and the analog path with ideal control levels always converged. The transient decks now ramp the supplies from zero, so that their operating point is trivial and the circuit starts as it would on the chip. The noise and loop decks, which need an operating point with the reset open, hold it with a 1 GH inductor beside the 1 TOhm resistor, which is a short at dc and over 6 TOhm from 1 kHz up. Both also set ``rshunt`` to 1e12 Ohm, since the floating top plates of the range bank left the low-range operating point singular. With 1e15 Ohm the low range at slow still fell back to a transient operating point with ``out`` near 1 V, which the operating-point check of the noise deck refused. The first whole sign-off run still noted that pedestal, ratio, inl and regate had started from ngspice's transient fallback (regate, inl and proof at slow, ratio at tt): the reference stood at 1.5 V while the supplies were zero, against wells at 0 V. The reference now ramps with ``vdd`` in the transients and keeps its 1.5 V dc value for the operating-point analyses, and a scratch regate run at slow no longer falls back.

Loop gain read with voltage injection only
------------------------------------------

The first loop deck injected a voltage between the summing node and the OTA input and read 80 deg at tt. That method leaves the input pair's gate capacitance out of the feedback network, so it reads high. The deck now injects a voltage and a current at the same point and combines them, which keeps the gate load in the loop, and reads 77 deg at tt.

OTA gain at the bottom of the swing
-----------------------------------

A plain folded cascode gave 59 dB at ``out`` = 0.35 V and 76 dB mid-range at tt, because the output resistance of the HV NMOS is poor with 0.2 V across it. Longer sinks and cascodes (3 um) reached only 64 dB and cut the reset-loop margin to 44 deg through the fold-node capacitance. Both NMOS cascodes are now gain-boosted by PMOS-input amplifiers, with a fold level that tracks the saturation voltage of the sinks. At fast the fold level first sat 55 mV above it, which left the cascode in triode and gave 78 dB, and the triode device that sets it was widened from 2 to 2.6 um. Boosting only the output side made the two sinks run at different drain voltages and gave 0.3 to 1.35 mV of offset at fast, so the mirror side has a matching booster.

OTA noise against phase margin
------------------------------

With 1 um sinks in weak inversion the sinks gave 77% of the noise at 1 kHz, so they are now 4 um long in moderate inversion. A 120 uA tail put the reset loop at 55 to 57 deg, because the switch resistance against the capacitors costs about 21 deg. The tail is now 80 uA with a 500 um pair, and the white input noise is 9.7 nV/rtHz at tt instead of the 7 nV/rtHz aimed at.

Bias start-up
-------------

The start-up pull-up of the beta multiplier first had its gate on ``ng``, and the wake step coupled through it, so the bias undershot by 7% and took 1.25 us to settle. Its gate now goes to ``vss``, with two diode drops limiting its current. The kick enable first sat on the source side and left its node floating, which stopped the solver with "timestep too small" at ``pd`` rising, so it moved to the ``pg`` side. The start-up bench first read ``i_ratio`` = 1 without ever ramping the supply, because the transient started from the operating point at full supply. Its sources now start from zero.

Follower settling after the sampling switch closes
--------------------------------------------------

The follower first missed 0.1 mV at the end of the 100 ns strobe (0.16 mV at tt, 0.31 mV at slow), because the sampling step coupled through the mirror's gate-drain capacitance into ``ib``. A cascode on the current source helped only partly, since its own gate-drain capacitance kicked the reference through the same path. The cascode is now small, with its gate behind its own 20 kOhm and 2 pF filter.

Sequencer in d_cosim
--------------------

d_cosim starts every output at 0 until the first clock edge, so at the operating point the channel saw the reset open and the power-down released instead of SLEEP. The outputs whose reset value is 1 (``rst``, ``s2``, ``pd``) now leave a wrapper inverted and are inverted back in the deck. A relative path to the compiled sequencer was read from the run folder and failed. The decks now name it through ``$ROOT``. The first HOLD exit dropped ``hold`` and ``s3`` on the same edge, so the kick of s3 could reach the ADC as it sampled. s3 now opens one clock after ``hold`` falls.

First read of a window
----------------------

The first proof run at tt read 15.6 fC in the low range for 10 fC. The ADC capacitor, holding a value 1.5 V below the reset level, had not settled at the end of the one-clock ``sample`` strobe. Closing the ADC switch kicks ``vout`` and, through the follower's gate capacitance, ``out`` by 0.18 V and the summing node by 38 mV, and the integrator loop takes 200 ns at tt and 300 ns at slow to come back within 20 uV (a scratch bench with the channel and static controls). ``sample`` now lasts 3 clocks, so the beam must start 8 clocks after ``gate`` at the latest. In the same run the ADC capacitor was meant to start 1 V below the reset level from an initial condition, but the bench's sampling switch discharged it through its PMOS junction while the supply ramped. A bench switch now precharges it until 4 us.

Glitches on a strobe longer than one clock
------------------------------------------

The first three-clock ``sample`` kept a default assignment of 0 ahead of the assignment of 1 in the same clocked block. Icarus applies both non-blocking updates in order, so ``sample`` fell and rose again in zero time on every clock of the strobe, and the testbench saw a one-clock strobe starting at its last clock. ``sample`` is now assigned once a clock from the state and the timer.

Current tolerance at the summing node
-------------------------------------

With zero input in the high range and static controls, ``out`` rose 2.2 mV in 1 ms at tt, as if 18 pA flowed out of the summing node, and a 10 pA input read as -7.3 fC in the slow proof. The operating point of the same state drew 0.014 pA at the summing node, and the drift came and went with changes that leave the circuit the same, such as a 0 V source in a well connection. The solver accepts a Newton step once every device current is within ``abstol``, 1 pA by default, which is larger than the signal at this node. Every deck that integrates a picoampere current now sets ``abstol`` to 1 fA, and the drift is gone, except the proof, which sets 0.1 pA (see the proof run time below).

Proof run time
--------------

With ``abstol`` at 1 fA the proof ran for over an hour at every corner and was stopped. Scratch runs of the proof deck with 50 us windows showed why: the low range took 4 Newton iterations and 200 time points a microsecond, the high range 17 iterations and 850 time points, and 1 ms of high range would have taken about 3.7 hours at tt. The device currents of the closed range switches are computed only to about 10 fA, so a 1 fA tolerance is met only by chance. At 0.1 pA the high range takes 3 iterations a step, and the 50 us windows read 0.494 and 0.499 fC at tt, 0.551 and 0.610 fC at fast, within 0.2% of the 1 fA runs. The same window at slow with 1 fA read 0.24 and -0.39 fC for 0.45 fC, while the ADC capacitor, held by its open switch, drifted by 1.2 uV every 10 us; at 0.1 pA it held and the reads were 0.445 and 0.453 fC. The proof now sets ``abstol`` to 0.1 pA. Its bench clock also has 10 ns edges instead of 200 ps, since every sharp edge restarted the solver's step at about 20 ps: this cut the time points of the low range from 290 to 200 a microsecond. Three other ways failed in scratch runs at tt: KLU took the same 32 s as the default solver for 25 us; a clock made inside XSPICE from a NAND with 50 ns delay stopped at the wake with "time reversal in Icarus Shim VPI", since the analog step that followed a clock event was rejected after Icarus had passed it; and a triangle clock (50 ns edges, no flat top) ran at 10 time points a microsecond, fewer than its edges, and the sequencer never left SLEEP; the cause was not looked into further. At fast, 85 C, the high range reads about 1 pA more than the low range, the same at both tolerances: it is the drain junction of the TGb PMOS, whose well is at ``vdd`` and which joins the summing node only in the high range.

Gain-boost loop margin
----------------------

Each gain-boost amplifier and its cascode form a local loop, which no bench had broken open. Broken at the booster output by double injection in the low-range integrating state, the loops crossed at 37 MHz with 47 deg (output side) and 43 deg (mirror side) at tt (``signoff sim signoff/wolframcup.toml loop --corner tt``), because the fold node with the input pair's drains puts a pole close to that crossing. A 0.25 pF cap_cmim from each booster output to ``vss`` moved the crossing to 10 to 13 MHz and gave 75 to 78 deg, but its 55 mOhm series resistor stalled the gain bench's dc sweeps at reltol 1e-7 (gmin and source stepping failed at each point, 5.5 minutes at tt, and no gain figure). The compensation is now the gate of a 10 um by 8 um HV PMOS with source, drain and well at ``vdd``, which stays in strong inversion at every corner. The boost loops cross at 8.4 to 9.1 MHz with 79 to 81 deg at tt, slow and fast, and the integrator loop reads 75 deg worst (low range, fast).

High-range leakage through TGb
------------------------------

TGb joins the summing node in the high range, and its PMOS well sat at ``vdd``. The proof at fast, 85 C read 12.19 fC in the high range against 11.06 fC in the low range, about 1.1 pA from that drain junction. TGb's PMOS now sits in a well tied to ``vref`` with the width of TGa's. In the low range ``p1`` follows ``out`` downward from ``vref``, so that junction stays reverse-biased. The leakage deck has a high-range window beside the low-range one and reads -0.029 pA high and -0.015 pA low at fast, 85 C on the schematic core (``signoff sim signoff/wolframcup.toml leakage --corner fast``), and -0.020 pA and -0.0086 pA on the extracted core in the CI run of release 0.2.

Coupling of the summing node in the drawn core
----------------------------------------------

The first drawing of the core extracted 4.50 fF from ``sum`` to ``out`` and ``p1`` together (2.33 fF to ``out``, 2.17 fF to ``p1``), against 3 fF, because C0's top plate faced the p1 plates of its neighbours across the array's gaps. In the low range that capacitance is sum-to-out feedback. C0 is now fenced by a ``vss`` guard on TopMetal1, and ``sum`` leaves between the guard and the spare dummy. With the guard drawn the core extracts 2.32 fF to ``out`` and 0.16 fF to ``p1``, and a scratch build of the same script with the guard left out extracts 2.61 fF and 1.02 fF (``python3 -m wolframcup.coupling build/extracted/core.spice core`` after ``signoff extract signoff/core.toml core``).

Time reversal in the wake deck
------------------------------

The first crossings run of the wake deck at ``slow_fast_passives`` gave no figures. At 12.65 us, just after the high-range wake, ngspice logged "Error: time reversal (1.2650356e-05->1.265028001e-05) in Icarus Shim VPI!", and signoff voids a run with an ngspice error. ngspice had rejected an analog step 75 ps long after Icarus had already run to its end. d_cosim advances Icarus in steps of the time precision, which was 1 ps, so any rejected step that followed a digital event was reported. The sequencer and its d_cosim wrapper now have a 1 ns precision, well below the 10 ns clock edges, and the same crossing completes (``make build/crossings/wake.slow_fast_passives.log``).

Compiled sequencer written twice
--------------------------------

The crossings and the mismatch runs were started as two make processes at once, and both rebuilt ``build/sequencer.vvp`` into the same file. Icarus then refused the interleaved result ("Program not runnable, 50 errors"), and every wake and proof run started in that minute simulated no sequencer. The Makefile now writes the sequencer and the layout to a file of its own and renames it.

Pedestal run of the model in the high range
-------------------------------------------

The model bench's pedestal run stalled in the high range at the fast corner: ngspice was still at about 8 us of a 12 us transient after four minutes, at the opening of the reset, while the same deck in the low range and at tt finished in seconds. Taking the range after the supplies had settled, instead of from the start, did not help. With ``abstol`` at 0.1 pA instead of 1 fA the run finishes, and a run with 1 fA and a 100 ns step limit gave the same step within 0.01% (0.23961 and 0.23963 mV at fast). The pedestal run now sets 0.1 pA. Its figure is a voltage step at ``vout``, not a picoampere current, so the coarser tolerance costs it nothing. The first run of the model bench also stopped on its own check that the beam lies inside the window, because the deck started the beam in the instant that the ADC strobe fell. The beam now starts 0.4 us after the strobe.

Well slip that stays under the leakage row
------------------------------------------

The planted circuit fault puts the wells of the TG1 and TGa PMOS at ``vdd``, as the first cut of the core had them. The design review had worked out 3.4 pA at fast, 85 C for that slip, from the first cut's device sizes, and the fault was meant to take the model's leakage past the 2 pA row. With the current sizes (1.6 um) and the core extracted from the patched layout, the leakage reads 0.54 pA at tt, 0.43 pA at slow and 1.15 pA at fast, all at 85 C (``signoff sim signoff/core.toml core_leakage`` on a patched copy), so the 2 pA row stays met. The schematic of the same slip reads 2.20 pA at fast, because the extracted transistors are marked as post-layout and the kit's HV PMOS model then takes a gate overlap of 10.7 nm instead of 34.7 nm, with the same junction areas. A rerun of the extracted deck with the pre-layout flag gave 2.21 pA. The fault stays in the configuration against the 2 pA row as a listed miss in ``signoff/pending``, and a second entry with the same patch is aimed at the model's leakage budget of 0.5 pA, the share that the leakage budget gives TG1, TGa and the offset together.

Stock flow on the sequencer
---------------------------

The first synthesis stopped in the SystemVerilog front end, because the flow's clock-gate module named its instance of the kit's clock-gating cell ``cell``, a keyword of the language. It is now ``lgcp``. The first timing session listed the first stages of the three input synchronisers as unconstrained: a ``set_max_delay -from`` on a port without an input delay does not reach OpenSTA's endpoints. The four asynchronous inputs now have an input delay of 0, so that each bound counts from the pin, and the timing session stops with an error unless ``check_setup`` is clean.

Window train stopped by the sequencer's output edges
----------------------------------------------------

A train of six windows at the shortest spacing, with the range alternating and set during the window before, stopped with "timestep too small" at reltol 1e-5, as the review of release 0.3 had found. A scratch copy of the train deck with 1 us windows and 0.35 us beams, run with ``signoff sim`` at tt, stopped at 5.256 us on node ``xdut.s3_a``, 6 ns after the clock edge that opens s3 after the first window. Raising ``itl4`` to 100, lowering ``gmin`` and the trapezoidal method did not move the stop, and neither did 20 fF on each control pin or a 1 kOhm source for the controls. Every stop fell where an output of the sequencer, delivered by d_cosim, began its edge in the XSPICE output bridge, which then took 100 ps. The same 100 ps edge at the same time from a PWL source, or from an ``adc_bridge`` and ``dac_bridge`` pair with no d_cosim between them, ran through, and so did the train with the bridge edges at 1 ns. The stop therefore comes from the co-simulation's bridge, not from the channel's devices, and it depends on the step history, which is why the proof ran through by chance. ngspice's d_cosim model cannot abandon a rejected analog step once Icarus has run ahead of it, and answers with temporary breakpoints close to the last accepted step. How that turns into the Newton failure at the edge was not traced further.

Over seeded variants of the scratch train (beam currents and start drawn from fixed seeds, plain ngspice runs of the deck that signoff wrote for each corner), 100 ps bridge edges stopped 3 of 8 runs at tt (``xdut.s3_a`` and ``xdut.s2_ab``), 1 of 8 at fast (``xdut.xls2.n2``) and none of 8 at slow, and 1 ns edges stopped none of the 24. The output bridges and the ADC drive of ``benches/sequencer.inc`` now take 1 ns. The channel's own kit buffers regenerate every control edge, so the input edge only shifts the switches by about half a nanosecond against a 100 ns clock. The train of the project (``benches/train.sp``) keeps six windows at the shortest spacing with 1.3 us beams, so that each read can be compared with its own ramp, and a user who co-simulates a sequencer with d_cosim should give its output bridges edges of 1 ns or longer.

Read of the window train at the strobe's edge
---------------------------------------------

The first post step of the train took ``vout`` at the instant each strobe crossed half its swing and read every window 1.4% high at tt. With 1 ns edges the ADC switch is half open by then, and its charge kicks ``vout`` by 5.6 mV for a few nanoseconds. The channel's read is now taken 5 ns before each strobe falls, where the ADC switch is still closed and ``vout`` settled, and reads within 0.003% of the beam's charge over the ramp's capacitance at every corner.

Model reading 0.3% low
----------------------

The model read 0.3% below the transistors at every corner, 9.919 against 9.952 mV at tt in the CI run of release 0.3. The window train gave the cause: its reads through the ADC were 0.36% larger than the same reads of ``vout``, because the charge that the ADC's sampling switch leaves on its 2 pF as it opens grows with the level, 2.71 mV at 2.28 V and 1.16 mV at 1.85 V at tt (``signoff sim signoff/wolframcup.toml train --corner tt`` before the bridge change). The model now measures that gain in a block run of the follower into the bench's ADC load (``adc_gain``, 1.0036 at tt) and multiplies the read by it. The agreement at tt went from -0.033 to +0.007 mV.

Kit-rule check on an all-PMOS cell
----------------------------------

The project's kit-rule check refused the drawn follower with "LU.b not measured", because the follower holds only PMOS in wells and so no N+ outside a well. The kit's DRC found LU.b clean. The check now passes LU.b when the cell has Activ and none of it is N+ outside a well, and still fails a cell with no Activ at all.

Fingers of the follower PMOS
----------------------------

The follower PMOS (200 um) was first drawn with five 40 um fingers, to keep Magic's device count low, and the kit's DRC reported LU.a, because the middle of each finger lay more than 20 um from the well ties above and below the row. Six or seven fingers put the finger width off the 10 nm grid. It now has eight fingers of 25 um, and the merged netlist simulates it as one device.

Level shifter skew with the drawn gate loads
--------------------------------------------

The new ``lshift`` bench drives one shifter from the kit's buffer and inverter into the gates of TG1 and TG2, as the reset's shifter does in the channel. With the pass gate of the ``y`` path at the size of the inverter that it stands in for (1 um and 2.5 um), ``y`` crossed vdd/2 83 ps ahead of ``yb`` at tt, 123 ps at slow and 70 ps at fast on the schematic, against the 100 ps row. The pass gate was faster than an inverter, and ``yb`` drives the heavier PMOS gates. The pass gate is now 0.5 um and 1.25 um at minimum length, and the drawn cell reads 12 to 14 ps (``signoff run signoff/lshift.toml``). A longer pass gate (0.65 and 0.6 um) overshot to +48 to +73 ps on the first drawing, and wider output devices on ``yb`` made the skew worse.

Contacts at the corners of a tie ring
-------------------------------------

The first drawings of the bias and the level shifter failed the kit's Cnt.b at the corners of their tie rings. The kit's tap strips centre their contacts, so a side strip whose length is within a few tens of nanometres of a multiple of the 0.34 um contact pitch puts its end contact 0.16 to 0.17 um from the contacts of the strip across the corner. ``layout/kit.py`` now gives ``clear_ring_corners``, which raises a ring's top 10 nm at a time until the corner clears, and both scripts size their rings with it. The core, OTA and follower rings already cleared and are unchanged.

Metal notch beside a track
--------------------------

Where a device's point lay 0.33 um from its own Metal4 track, the Metal3 or Metal5 line between the two 0.4 um pads was narrower than the pads, and the kit's DRC reported a notch (M3.b). ``verticals_to_tracks`` in ``layout/kit.py`` now draws such a short line at the pad's width. Rebuilt with the change, the core, OTA and follower layouts are the same shape for shape.

Bias current after the mirror split
-----------------------------------

Splitting ``xn1``, the outputs and ``xn2`` into 2 um units, so that the mirror row could be drawn in a symmetric order, raised the OTA's bias current from 10.164 to 10.247 uA at tt on the schematic, because narrow units have a slightly different threshold. The bias resistor went from 56 to 56.3 um, which brings it back to 10.161 uA.

Layout scripts run at once
--------------------------

``make -j4 all`` in a fresh build stopped with "No such file or directory: '/tmp/via_stack_code_pre.py'" in the kit's PCell library, which writes and removes that fixed file while it loads. Two layout scripts that start together remove each other's copy. Every layout script now runs under ``flock`` on one lock file, so the PCells load one script at a time, whatever make's job count.

Phase margin with a small detector
----------------------------------

The detector sweep (``make detector``, doc/detector.rst) found the integrator's phase margin under 60 deg with a detector of 2 pF or less at tt and slow and 5 pF or less at fast, worst 23.6 deg with 1 pF at fast in the reset configuration. A smaller detector raises the loop's feedback factor, so its crossing moves from 8.8 MHz at 10 pF to 37.7 MHz at 1 pF in the low range, towards the OTA's higher poles. Every row of the specification is held with its 10 pF detector, so nothing was changed in this release. With 6 pF the worst margin is 63.9 deg, at fast in the reset configuration (``signoff sim signoff/wolframcup.toml loop --corner tt,slow,fast --at cdet=6p,7p`` on commit 5673128), so the datasheet gives 6 pF as the least detector capacitance, and a compensation for a bare detector is left to a later release.

Macro's out joined to the OTA's inner node
------------------------------------------

The first drawing of the macro took ``out`` from the core's own track down to the OTA on Metal5 below the column at x = 47.68 um of ``ota_core``, which had looked free up to the height of the ``out`` track. That column belongs to ``xcasn1`` and rises to the track of ``a``, so LVS of ``signoff/channel.toml`` found the core's ``out`` and the follower's gate on ``a``, and the OTA's own ``out`` on its own. The route now meets the column of ``xcasn2`` at x = 53.44 um, which ends at the ``out`` track, and LVS matches.

Macro grid and via spacing
--------------------------

The kit's cells put their pins off the 10 nm grid, and the first macro drew the vias on them at 2.5 nm, which the kit's DRC refuses (its 5 nm drawing grid). Every wire and via of the macro's own is snapped to 5 nm, and a line's centre is snapped before its edges, after separate rounding of the two edges left one Metal2 line 0.195 um wide (M2.a). A Via4 drawn where the bias already had one left two vias 0.2 um apart (V4.b), and the TopVia1 of the summing node's right shield fell beside the TopVia1 that ties the core's dummy capacitors (TV1.b). The first was removed, and the shield takes no TopVia1 over the core, where the dummies' ties join it to the plate.

Routes between the OTA's leaves
-------------------------------

The drawn macro adds 12.1, 19.3, 23.2, 20.3 and 15.7 fF to ``fm``, ``fo``, ``vgm``, ``vgo`` and ``yn`` (``signoff run signoff/channel.toml``, rows ``fm_route`` to ``yn_route``), against the 10 fF a net that the loop deck had estimated. The boosters sit above the OTA, so each route climbs about 70 um on Metal5 from the OTA's tracks, and ``vgm`` and ``vgo`` run beside ``fm`` and ``fo`` for that height. The estimate in ``ota_wires`` is now 25 fF a net, the five rows hold each route at or below it, and both loops keep their margins on it (75.7 deg and 80.1 deg at tt, ``signoff sim signoff/wolframcup.toml loop --corner tt``). With the routes, ``fm`` and ``fo`` carry 99.2 and 100.3 fF in all, where the leaves alone differ by 6 fF.

Model decks with two channels
-----------------------------

The model's channel decks included ``circuits/channel.spice`` by path after the netlist of the listed cells, so with the drawn macro listed they would have held the macro's extraction and the schematic channel under one name. The decks now take the channel from the listed cells alone and refuse a netlist that does not hold it.

First sign-off run of the macro
-------------------------------

The first CI run with the macro (commit ffa2680) failed twice. The ``inl`` bench's post step asked for ``v(xdut.xcore.p1)``, which names p1 inside a core subcircuit, while the macro's flat netlist has it as ``xdut.xcore_p1``, so no INL figure came at any corner. The post step now takes whichever of the two names the run wrote, and refuses a run that wrote both or neither. The planted fault ``boost_uncompensated`` drops the boosters' compensation device, which makes the booster cell narrower, and the macro's script had the booster's extent and track ends as numbers, so its routes missed the narrower cell's tracks and the macro failed LVS in the fault's build, which is no catch. The script now reads the booster's outline and port tracks from the drawn cell, and rebuilds the same macro shape for shape.

Leakage of Magic's netlist against the merged one
-------------------------------------------------

Magic's netlist of the macro read 0.037 pA more leakage out of ``sum`` than the finger-merged one, in the proof, the leakage bench and the model bench alike. A fit of every net of the OTA over the leakage window in both forms (``make -j2 netlists``, commit d11bde0) found no net still settling. The difference is the solver's rounding across the 55 mOhm series resistor of C0's cap_cmim model, 18 S between ``iin`` and C0's inner plate, which recurs at every time step and is integrated on C0. With that resistor raised to 55 Ohm the two forms agree within 0.22 fA. The benches keep the kit's model unchanged, and the README states the error.

Residue after the reset with a large detector
---------------------------------------------

With a large detector the summing node settles slowly while the reset is closed, so the 16-clock reset (1.6 us) leaves -1.02 mV after a full-scale high-range window with 460 pF at slow, and -11.8 mV with 1000 pF (``make detector``, on the tree of commit f8e98cc with the sweep's working changes). At 1000 pF and slow the residue falls to -4.0 mV with a 3.2 us reset and to -0.31 mV with 6.4 us. The datasheet gives a reset of at least 64 clocks to lower the residue, and limits the detector to 10 pF, since a double-sampled read with 450 pF fails.

xschem and the machine's kit
----------------------------

The first netlist of the testbench left out the channel and the ADC load. The kit's xschemrc chooses its paths from the environment's ``PDK``, which names another kit on this machine, and stopped before the project's folder was added to the symbol path. ``xschem/xschemrc`` sets ``PDK`` to ihp-sg13g2 before it reads the kit's file, and the make rule fails on a missing symbol or an xschem error.

The macro's configuration with a merged netlist
-----------------------------------------------

Giving ``signoff/channel.toml`` the merged netlist of the macro through ``extracted`` made ``signoff extract`` write that given netlist to ``build/extracted/channel.spice`` in place of Magic's, so the merged netlist was rebuilt from itself. The planted fault ``s3_beside_sum`` then read the clean 0.055 fF and was not caught. The macro's own configuration keeps Magic's netlist, as every configuration of a block alone does, and ``make`` takes Magic's extraction from it.
