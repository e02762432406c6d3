Design review
=============

The plan was reviewed twice before design work, from the requirements and the plan alone. Each row is a failing case that held for the plan, with the fix that the design carries and the test or run that covers it. A run named ``signoff/wolframcup.toml BENCH`` is one bench of the sign-off configuration.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A noise deck linearised where the sequencer has seen no clock edge sits in SLEEP with ``pd`` asserted, so it reports the noise of a powered-down channel.
     - serious
     - The noise and loop decks hold the 1.2 V control ports at low-range INTEGRATE levels from bench sources and check the operating point.
     - ``noise`` prints ``op_integrating`` and leaves out ``vn_out_mv`` unless the supply current and ``vout`` are at their integrating values (row ``noise_operating_point``). The fault ``noise_powered_down`` holds ``pd`` high and must fail that row.
   * - R2
     - At the fast corner the 0.9 pF units turn 10 nA for 100 us into a 1.11 V ramp ending at 0.39 V, below an output floor near 0.6 V, so the INL lands near 1%.
     - serious
     - The OTA output stage is sized at ff, 85 C for 80 dB from 0.35 to 1.55 V.
     - ``ota_gain`` sweeps the open-loop gain against output voltage at each corner (row ``ota_gain_floor``). ``inl`` prints ``out_min_v``.
   * - R3
     - A ratio read with one charge either compares unequal parts of the swing or reads 1.25 mV steps that the solver cannot resolve to 1%.
     - serious
     - Equal 125 mV swings from reset, 1 pC in the high range and 125 fC in the low range.
     - ``ratio`` repeats the low range with 1% more charge and prints ``ratio_step_pct`` (row ``ratio_resolution``).
   * - R4
     - A gate that rises during WAKE or during the exit from HOLD is an edge that RESET never sees, so the window is lost.
     - serious
     - INTEGRATE starts on the synchronised gate level, held pending until RESET allows it, and at least two clocks after the last range change.
     - ``seq_bench`` (benches/seq_bench.sv) cases for gate with ``en``, gate in the last WAKE clock, gate in the HOLD exit, and ``range_hi`` moving while gate is high.
   * - R5
     - With rhigh the slow-corner reference current is a third of typical, and the wake takes 2.9 us.
     - serious
     - The beta multiplier uses rppd, and the start and the wake are budgeted at the slow corner.
     - ``wake`` and ``startup`` at every corner, the slow one included.
   * - R6
     - Every deck running the 10 MHz clock through millisecond transients pushes CI near its time limit.
     - serious
     - Only ``proof`` and ``wake`` run the sequencer and its clock, and the clock has 10 ns edges, which take a third fewer solver steps than sharp ones. The other decks, ``short`` and ``regate`` included, drive the control ports from bench sources on the sequencer's clock edges.
     - On the extracted core the slow ``proof`` run took 20.5 minutes with all 8 cores busy, and its bench carries ``minutes = 45``. The wall time of a whole CI run is in the README.
   * - R7
     - In SLEEP a running clock costs about 3 uA in the flops, and the summing node held only by 100 GOhm drifts to a rail at 85 C.
     - minor
     - The sequencer clock is gated in SLEEP, and an NMOS in the OTA clamps ``out`` to ``vref`` while ``pd`` is high.
     - ``supply`` measures the power-down current at 85 C. ``wake`` starts from the SLEEP operating point.
   * - R8
     - The first read of a window has no strobe, so the kick of s3 stays in the read.
     - minor
     - ``sample`` is strobed from the clock after s3 closes, and the beam must start after ``sample`` falls.
     - ``seq_bench`` (benches/seq_bench.sv) checks the latency and the strobe.
   * - R9
     - The ratio budget left out the finite-gain term and used a high-range feedback factor of 0.44 instead of 0.42.
     - minor
     - The term is in the budget, with the sum-to-out parasitic held under 3 fF.
     - ``ratio`` at every corner and in 30 mismatch samples at tt.
   * - R10
     - The rule that no two switches sharing a node close together is false for the TG pairs, which close together by design, and it misses the real hazards.
     - minor
     - Two break-before-make pairs, s3 against TG1 and TG2 and s2 against TGa and TGb, one clock apart.
     - ``seq_bench`` (benches/seq_bench.sv) asserts both pairs on every clock.
   * - R11
     - Leakage and pedestal scaled by the nominal 1 pF read 9% low on the 1.1 pF units of the slow corner.
     - minor
     - Each deck measures the low-range capacitance in the same run with a known bench current.
     - ``leakage`` and ``pedestal`` print ``c_low_pf``. ``tests/test_measure.py`` recovers a known capacitance and current.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A gate that rises during the exit from HOLD is served as soon as RESET is reached, so the reset may be closed for one or two clocks and 8 pF from full swing is left partly charged at the slow corner.
     - serious
     - The reset stays closed for at least 16 clocks (1.6 us), counted from its closing and again from the last change of the range.
     - ``seq_bench`` (benches/seq_bench.sv) cases for a full window followed by an immediate re-gate and for a range change with gate high. ``regate`` reads 8 pC in the high range, closes the reset for 16 clocks and prints how far ``out`` is from its level before the read (row ``regate_residual``, within 1 mV).
   * - S2
     - The end of HOLD is undefined, and ``en`` falling before the read either finishes HOLD or erases the charge, depending on the reading of the plan.
     - serious
     - HOLD lasts exactly 4 clocks and then returns to RESET. ``en`` falling in INTEGRATE ends the window as a falling gate would, ``en`` falling in HOLD lets HOLD complete, and the channel sleeps only after that.
     - ``seq_bench`` (benches/seq_bench.sv) cases for the length of HOLD and for ``en`` falling in INTEGRATE and in HOLD.
   * - S3
     - A beam that starts three clocks after ``gate`` is partly inside the first read and is subtracted.
     - minor
     - The beam must start after ``sample`` falls, at most 8 clocks after ``gate`` rises when the sequencer is in RESET with the reset time over.
     - ``seq_bench`` (benches/seq_bench.sv) checks the latency from ``gate`` to the end of ``sample`` for five phases of ``gate`` against the clock. ``short`` reads 10 nA for 10 us with ``gate`` at its worst phase and the beam starting 8 clocks after it (row ``short_read_typ``).
   * - S4
     - The follower may not settle the ADC load within the one-clock ``sample`` strobe when the ADC holds a value 1 V away.
     - minor
     - The ADC load is specified as 2 pF behind a switch of about 1 kOhm, sampled at the end of ``sample``. With a 100 ns strobe the first read of the proof was 5.6 fC high at tt, because the switch kicks ``out`` by 0.18 V and the integrator loop takes 200 to 300 ns to settle within 20 uV at slow. ``sample`` now lasts 3 clocks.
     - ``follower`` prints ``t_settle_ns`` for the follower alone (row ``adc_settling``). ``proof`` precharges the ADC capacitor 1 V below the reset level before the first read, at every corner.

Review of release 0.1
---------------------

The first cut was read as netlists, decks and waveforms from a clean-clone CI run in which every row was met on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - WAKE lasted 20 clocks, so with ``gate`` raised together with ``en`` the reset opened 2.35 us after ``en`` and ``sample`` fell at 2.85 us in an Icarus run, beyond the 2 us of the wake row, while the analog wake took 0.74 to 1.05 us.
     - serious
     - WAKE is sized from the slowest wake measured in either range, ``range_hi`` is taken at the SLEEP exit so that a range change falls inside WAKE, and the WAKE count alone holds the reset after SLEEP.
     - ``wake`` runs a low-range and a high-range wake with ``gate`` raised together with ``en`` and prints ``t_wake_us``, ``t_open_us`` and ``open_error_mv`` (rows ``wake``, ``wake_open`` and ``wake_level``). ``seq_bench`` (benches/seq_bench.sv) follows the new count and range timing.
   * - W2
     - At fast, 85 C the high range read 12.19 fC against 11.06 fC in the low range, about 1.1 pA from the drain junction of the TGb PMOS, whose well was at ``vdd``.
     - serious
     - The TGb PMOS sits in a well tied to ``vref`` with the width of TGa's. In the low range ``p1`` stays at or below ``vref``, so that junction stays reverse-biased.
     - ``leakage`` has a high-range window beside the low-range one and prints ``leak_high_pa`` (row ``leakage_high``, within 2 pA at 85 C). Pedestal and ratio were rerun after the change. ``inl`` prints ``p1_rise_mv``, the highest ``p1`` above ``vref`` during a low-range ramp of 1 V: -6.4 mV at tt, and -8.0 to -4.8 mV over 30 mismatch samples at slow and at fast (``make mismatch``).
   * - W3
     - The two gain-boost amplifiers of the OTA are feedback loops whose stability no bench showed. Broken open, they crossed at 37 MHz with 43 to 47 deg at tt.
     - serious
     - The OTA is split into ``ota_core`` and two ``gain_boost`` subcircuits, and each booster output carries about 0.25 pF of PMOS gate capacitance to ``vdd``.
     - ``loop`` breaks each booster loop at its output by double injection in the low-range integrating state and prints ``pm_boost_deg`` (row ``boost_phase_margin``, at least 60 deg).
   * - W4
     - The fold level left the sinks 5 mV above saturation at slow, so mismatch could put a sink in triode and lower the 80 dB floor.
     - minor
     - None was needed. Over 30 samples the gain floor was 102.0 to 106.6 dB at slow and 86.2 to 88.3 dB at fast, and the INL at most 0.00082 % at slow and 0.0047 % at fast.
     - ``make mismatch`` runs ``ota_gain`` and ``inl`` with 30 samples at slow and fast (configuration ``mismatch/wolframcup.toml``, rows ``ota_gain_floor_mismatch`` and ``inl_mismatch``). The figures are in the README.
   * - W5
     - ``benches/cosim_check.sp`` was used by nothing, the supply ramp and its comment were typed into seven decks, and the post functions repeated every deck's window times.
     - minor
     - The orphan deck is removed, the supply ramp is in ``benches/fixture.inc``, and each deck states its windows once as parameters that it prints beside its waveform for the post function.
     - Every bench at every corner. ``tests/test_post.py`` reads a retimed pedestal in its own windows and refuses a missing time.

Third review
------------

The revised plan and the first cut were read again, with cases worked by hand from the kit's files, short Icarus runs of the sequencer and two level-shifter transients.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - With a 16-clock reset minimum counted from WAKE entry, ``en`` to the reset's opening is at least 1.83 us in the low range, and a high-range wake that restarts the count after WAKE takes 3.03 to 4.03 us. The wake deck ran in the low range only.
     - serious
     - ``range_hi`` is taken at the SLEEP exit and WAKE alone holds the reset after SLEEP.
     - The wake deck in both ranges (W1).
   * - Q2
     - A core fault meant to move the model (TG1 and TGa wells at ``vdd``) moves the model and the transistors together, so the agreement row stays met. Once the core has its layout, a patch to ``circuits/core.spice`` alone moves no bench, only LVS.
     - serious
     - The model bench prints its leakage parameter under a row of its own at 2 pA. A fault in the core patches the layout script and the schematic together and rebuilds the GDS in its build.
     - The ``model`` bench prints ``leak_pa`` under the row ``model_leakage`` (2 pA, 85 C) and under ``model_leakage_budget`` (0.5 pA). The fault ``tg_wells_at_vdd`` patches ``layout/core.py`` and ``circuits/core.spice`` and rebuilds the GDS. On the extracted core it moves the model's leakage to 1.15 pA at fast, 85 C, not the 3.4 pA worked out here, so it is a listed miss against the 2 pA row and is caught by the budget row (``tg_wells_at_vdd_budget``). The layout fault ``c0_plates_swapped`` of ``signoff/core.toml`` rebuilds the GDS as well.
   * - Q3
     - With C0 in the centre of the array, three or four p1 plates face it at about 1.5 fF an edge, and a TopMetal2 exit over p1 adds 2.9 fF. In the low range ``p1`` follows ``out``, so up to 8.8 fF acts as sum-to-out feedback and the ratio at fast falls below 7.92.
     - serious
     - C0 is fenced from every p1 plate by ``vss`` metal, ``sum`` leaves on TopMetal1 between ``vss`` plates, and sum-to-out and sum-to-p1 are counted together against 3 fF.
     - ``coupling`` in ``signoff/core.toml`` prints ``sum_out_ff``, ``sum_p1_ff`` and ``sum_coupling_ff`` from the extracted core (row ``sum_coupling``, 2.32 fF and 0.16 fF). The ratio row runs on the extracted core at every corner.
   * - Q4
     - The model added the pedestal to a double-sampled read, where it cancels, giving 0.59 to 1.65 mV of model error.
     - serious
     - The pedestal is the step of a single-ended output and is never added to a double-sampled read.
     - ``model`` prints ``err_mv``, the model's double-sampled read less the transistors', at every corner (row ``model_agreement``). The pedestal is printed beside it as ``pedestal_low_mv`` and ``q_ped_low_fc`` and is not part of the read. ``tests/test_model.py`` checks that a read does not move with the pedestal.
   * - Q5
     - Keeping the TGb well at ``vdd`` spends the high range's 0.5 pA leakage budget twice over with one device.
     - minor
     - TGb's PMOS well at ``vref``, its width following TGa's.
     - ``leakage_high`` (W2).

Review of release 0.3
---------------------

A clean clone's CI run of release 0.3 was read with the netlists of the blocks, the layout script of the core, the model, the datasheet and the pedestal, wake and inl waveforms at every corner. Two supply-step runs and a six-window train at every corner were made outside the project.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The port tables gave ``vout`` as 1.4 to 2.6 V, while the inl runs put it at 2.28 V at reset and 1.29 V at full scale at tt, 2.20 and 1.10 V at fast and 2.37 and 1.47 V at slow, so an ADC sized from the table clips the bottom 0.3 V.
     - serious
     - The port tables of the README and the datasheet give the measured range, and the characteristics give it per corner.
     - ``inl`` prints ``vout_reset_v`` and ``vout_min_v`` at every corner, and ``tests/test_post.py`` checks both on a known ramp.
   * - F2
     - The model read 0.3% low at every corner, and no term said why.
     - minor
     - The cause is the bench's ADC: the charge that its sampling switch leaves on the 2 pF grows with the level, so a read through the ADC is about 0.36% larger than the same read of ``vout`` (design failures, model reading 0.3% low). The model measures that gain (``adc_gain``) in a block run of the follower into the ADC load and applies it to the reads that it compares with the transistors.
     - ``model`` prints ``adc_gain`` and ``err_mv`` (row ``model_agreement``). ``tests/test_model.py`` checks the gain on a known record, in both orders of the step, and refuses a record with one strobe or no step. ``train`` prints ``adc_read_error_pct`` beside the read of ``vout``.
   * - F3
     - The datasheet gave no input-referred charge noise, no full-scale charge or output swing per corner, no supply rejection and nothing on a detector other than 10 pF.
     - minor
     - The characteristics give the output noise and the input charge noise of each range in fC and in electrons (the ``noise`` bench runs both ranges and measures the charge gain of ``vout`` at 10 kHz), the full-scale charge of each range and the output swing at full scale at every corner (``inl`` prints the gain from ``out`` to ``vout``, and the model's block runs give the capacitance), and the move of a read for a 50 mV step of ``vdd`` inside a window at tt and fast (the new ``supply_step`` bench). The detector page gives the output noise and the phase margins for a detector of 1 to 100 pF at every corner.
     - The row ``supply_step_read`` (within 0.5 fC at tt and fast), which makes the CI run carry the supply step. ``tests/test_post_characteristics.py`` checks the charge noise and the read move on known records, and ``tests/test_datasheet.py`` the tables. The detector sweep (``make detector``) was run once outside CI, and its page names the run.
   * - F4
     - ``wolframcup/`` held the decks' measurement beside the layout checks, the flow script, the logic benches' wrapper and the datasheet generators, and the generator imported the model, which imported the measurement back.
     - minor
     - The package ``wolframcup`` keeps only the decks' measurement (``measure``, ``post`` and ``coupling``) and imports nothing outside it. The kit-rule check is ``layout/kit_rules.py``, the flow script ``flow/seq_flow.py``, the Icarus benches' wrapper ``benches/seq_bench.py``, and the datasheet, plot and model-record generators are ``doc/datasheet.py``, ``doc/plots.py`` and ``doc/records.py``. ``doc`` imports ``model`` and ``wolframcup``, and ``model`` imports ``wolframcup``, so every import runs downwards.
     - The tests, which import each module from its new place, and the signoff commands and make targets that call them by their new names.
   * - F5
     - A train of six windows at the shortest spacing, the range alternating, stopped with "timestep too small" at reltol 1e-5 at tt and fast, so the proof ran through only by the luck of its timing.
     - serious
     - Every stop fell where an output of the co-simulated sequencer began its 100 ps edge in the XSPICE output bridge, and the same edge from a source ran through (design failures, window train stopped by the sequencer's output edges). The bridges now take 1 ns, and the channel's kit buffers regenerate every edge.
     - ``train`` runs six windows at the shortest spacing with the sequencer at every corner and prints the worst read against its beam's charge over its ramp's capacitance (row ``train_read_error``, within 0.1%). Seeded variants of a shorter train stopped in 4 of 24 runs at tt, slow and fast with 100 ps edges and in none of 24 with 1 ns, recorded in the design failures.
   * - F6
     - ``make proof`` needs the Python requirements for its post step, which only ``.ci/run`` installed, so on a fresh machine the proof fails where the test command passes.
     - minor
     - Every make target that runs Python or a planted fault depends on ``build/setup.done``, whose rule installs ``requirements.txt`` with pip and the ``patch`` tool where it is missing, so ``make proof`` and ``make test`` each install what they need.
     - In a fresh clone with an empty HOME and a Python that had none of the requirements, ``make build/setup.done``, the first step of both commands, installed them in 15 s and every import of the project then passed (run once, outside CI). ``.ci/run`` runs ``make test`` in a clean clone.

Review of the plan for the drawn blocks
---------------------------------------

The plan for drawing every analog block and assembling the channel as one macro was read with the earlier reviews, the tool notes and the built project. Cases were worked by hand and nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With ``ota`` drawn as one cell, the loop deck, which calls its two parts directly to break the booster loops, would still simulate the schematic while printing as extracted, and the boost fault would move no bench.
     - serious
     - ``ota_core`` and ``gain_boost`` are two drawn leaves, ``circuits/ota.spice`` keeps ``ota`` as their parent with the estimated loads between them (``ota_wires``), and the loop deck places the same loads. The boost fault patches ``layout/gain_boost.py`` and ``circuits/gain_boost.spice`` together and rebuilds the GDS and the merged netlist.
     - ``loop`` on the extracted leaves (rows ``phase_margin`` and ``boost_phase_margin``), and the fault ``boost_uncompensated`` against ``boost_phase_margin``.
   * - D2
     - A LEF abstract that obstructs only drawn shapes leaves free tracks over the macro, and a chip line under ``iin`` puts about 10 fC into a read.
     - serious
     - Release 0.6, with the macro.
     - Release 0.6.
   * - D3
     - Magic extracts one device a finger, which takes the channel from about 183 MOS devices to 288 and the CI run near 200 CPU-minutes.
     - serious
     - ``layout/fingers.py`` merges each transistor's fingers in Magic's netlist into one device with ``ng`` and summed junctions, keeping every capacitor, and the channel configuration simulates the merged netlists of ``ota_core``, ``gain_boost`` and ``follower`` through signoff's ``extracted`` key. The drawn blocks use as few fingers as LU.a and LU.b allow, and the pedestal deck's step limit went from 2 ns to 50 ns, which cut its run from 78 to 9 s at tt with the same figure.
     - The summed CPU time of ``.ci/run``, recorded in the README. ``tests/test_fingers.py`` checks a netlist merged by hand, fingers that differ and refused inputs. The proof and the pedestal at tt on the merged and on Magic's own netlists are compared in the README.
   * - D4
     - ``xn1``, ``xota`` and ``xfol`` of the bias are one unit each, so its mirror row cannot be common-centroid.
     - minor
     - ``xn1``, ``xota`` and ``xfol`` are two 2 um units each and ``xn2`` eight, drawn as sixteen units in one row in the symmetric order D B O B A B F B B F B A B O B D with a dummy at each end, and ``xp3`` and ``xp4`` as one B A A B diffusion with end dummies. The bias resistor went from 56 to 56.3 um to keep 10.16 uA with the narrower units.
     - The row ``bias_startup`` on the extracted bias in ``signoff/bias.toml`` and in the channel's configuration, at every corner.
   * - D5
     - A PCell check that compares the bounding box of all gates with W and L stops on every multi-finger device.
     - minor
     - ``layout/kit.py`` checks each gate shape against w/ng and l, their count against ng, and the contacts, for every transistor that a layout script places.
     - The layout scripts' own runs in ``make``.
   * - D6
     - The input pair's 50 um fingers leave their middles 25 um from the tie strips, past LU.a's 20 um.
     - minor
     - Each side of the pair is two units of eight 31.25 um fingers in an A B B A row with a dummy at each end, inside a well tie ring.
     - The kit's DRC on the drawn OTA (``signoff/ota.toml``), which reports LU.a by name.
   * - D7
     - The planned 0.5 fF from ``sum`` to each control line is 1.65 fC a 3.3 V step and would lose the 2 fC stretch row.
     - minor
     - Release 0.6, with the macro.
     - Release 0.6.
   * - D8
     - The core takes 2.48 fF of the 3 fF ratio budget, and ``sum`` to ``vout`` was in no row.
     - minor
     - Release 0.6, with the macro.
     - Release 0.6.
   * - D9
     - If the channel drops its route loads at assembly while its configuration lists only the leaves, the binding rows see no top-level wiring.
     - minor
     - Release 0.6, with the macro.
     - Release 0.6.
   * - D10
     - The block benches set their bias current from the supply alone, so at fast process, 85 C and 3.0 V they gave about 7 uA where the bias gives about 13 uA.
     - minor
     - ``ota_gain`` and ``follower`` take their current from the ``bias`` cell on a supply of its own and print it (``i_bias_ua``).
     - ``signoff/ota.toml`` and ``signoff/follower.toml`` at every corner, and the crossings of release 0.5, in which every row was met with the block benches on the drawn bias cell (doc/crossings.rst).
   * - D11
     - 12 bits over 1 V do not hold the 1.11 V that 1 pC gives at fast with the spread of ``vout`` over the corners.
     - minor
     - None in this release. The range is for the ADC's own plan, and this release gives the measured range of ``vout`` per corner (F1).
     - The ADC's plan, reviewed before it is built.

Review of release 0.4
---------------------

A clean clone's CI run of release 0.4 was read with the netlists of the new leaves, their layout scripts and plots, and the loop, train and wake waveforms at every corner. The model bench was run once more on Magic's own netlists, and the channel once with larger detectors.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - On Magic's own netlists the model's agreement error is 0.044 mV at tt against 0.007 mV on the merged ones, with the OTA's offset and gain the same in both, so about 0.037 pA out of ``sum`` appears only in a transient.
     - minor
     - The slope of every net of ``ota_core`` and both boosters, the pair's well and common source among them, was fitted over the leakage window in both forms. No net settles there, and the nets that move follow ``out``. The difference is rounding in the solver across the 55 mOhm series resistor of C0's cap_cmim model, integrated on C0 and set by the order of the solver's matrix: with that resistor at 55 Ohm both forms agree within 0.22 fA. The benches keep the kit's model, and the README states the error of up to about 0.04 pA that every leakage figure carries.
     - ``make -j2 netlists`` (the leakage window of both forms, each with the kit's resistor and with 55 Ohm) on commit d11bde0, recorded in the README, and ``tests/test_netlists_slopes.py``.
   * - G2
     - No record says how the 16-clock reset clears a full-scale high-range window as the detector grows with its cable, and a large detector leaves a residue far above 1 mV.
     - serious
     - ``make detector`` sweeps the detector from 1 to 1000 pF at every corner on the extracted macro with the regate, noise and loop benches. The 16-clock reset clears a full-scale high-range window within 1 mV up to 450 pF, where the low-range noise is 2.29 to 3.52 mV rms, and 460 pF leaves -1.02 mV at slow. That residue, taken without the ADC's kick, is not a read: a read with 450 pF fails, so the datasheet limits the detector to 10 pF, with which every read was taken.
     - The sweep on the tree of commit f8e98cc with its working changes, in doc/detector.rst and doc/detector.png, and ``tests/test_detector.py``.
   * - G3
     - The same commit summed 94.4 CPU-minutes in the project's run and 124.5 on a slower machine, so the 150 CPU-minute budget is nearer than one run suggests.
     - minor
     - Every deck prints the CPU time of its own ngspice process, the command benches that of their own process and its simulations, and the CI run records the shell's times after each step. ``doc/cputime.py`` writes the table of one run into the README.
     - The README's table of CPU time by configuration, bench and corner, against the sum of the same run. ``tests/test_cputime.py``.

Review of the plan for the macro
--------------------------------

The plan for the channel macro was read with the earlier reviews, the tool notes and the built project, with Magic's LEF writer, signoff's lef check and one extraction tried on copies of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Magic's LEF writer wrote no pin and obstructed each layer only over its own shapes, which leaves chip wiring free to cross C0's ``sum`` plate, and signoff's lef check passed that abstract.
     - serious
     - ``layout/channel.py`` writes the LEF with ``layout/lef.py`` from its own outline and pins, each layer's obstruction from Metal1 to TopMetal2 the outline less each pin grown by the layer's spacing, and draws each pin on its pin purpose too.
     - ``tests/test_lef.py`` on the written abstract and on cases with one layer's obstruction cut short or missing, and signoff's lef check in ``signoff/channel.toml``.
   * - H2
     - The loop deck's estimate of the five nets between the OTA's leaves would not bound their drawn routes in the macro.
     - serious
     - The rows ``fm_route`` to ``yn_route`` of ``signoff/channel.toml`` hold the capacitance that the macro adds to each net, against the leaves alone, at or below the loop deck's estimate. The drawn routes read 12 to 23 fF, so the estimate in ``ota_wires`` was raised from 10 to 25 fF.
     - Those five rows on the extracted macro, and ``phase_margin`` and ``boost_phase_margin`` of ``signoff/wolframcup.toml`` on the 25 fF estimate.
   * - H3
     - The coupling measurement names its nets itself, which the macro's flat netlist names otherwise.
     - minor
     - ``wolframcup/coupling.py`` takes each figure as a name, a net and the nets it is measured against, or the leaf ports that it is measured less.
     - ``tests/test_coupling.py`` on small flat netlists, a missing net failing.
   * - H4
     - The model bench's channel runs would join extracted leaves with ideal wires once the route loads go.
     - minor
     - The channel is listed among the model bench's cells, and a leaf's planted fault rebuilds the channel's GDS and merged netlist.
     - The model bench's records, which name the netlist of each run.
   * - H5
     - A testbench netlisted by xschem and run outside signoff simulates the schematic and passes with swapped pins.
     - minor
     - ``make`` netlists the testbench schematic with the channel's symbol, and ``signoff/channel.toml`` runs that deck on the extracted macro with the row ``testbench_read`` on its read at tt.
     - That row, and the planted fault ``symbol_rst_s3_swapped``, which swaps the names of the symbol's ``rst`` and ``s3`` pins and must fail it.
   * - H6
     - 0.1 fF from ``sum`` to each of ``rst_h``, ``rst_hb`` and ``s3_h`` allows 0.66 to 0.72 fC, against the budget's 0.5 fC.
     - minor
     - The row ``control_coupling`` of ``signoff/channel.toml`` on the three together, at most 0.14 fF. The planted fault ``s3_beside_sum`` carries ``s3_h`` one track above the summing node's and must fail it.
     - That row on the extracted macro, and the fault.

