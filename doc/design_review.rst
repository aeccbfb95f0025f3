Design review
=============

The plan was reviewed before design work by reading and by arithmetic on the kit's parameters,
with no circuit simulation, and the plan was fixed before the first cell was drawn. A second set
of cases came from a later reading of the plan. The table keeps each failing case, its severity,
the fix, and the test or run of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Block runs of the model in decks holding only the ladder or only the buffer draw other
       devices than the whole-DAC run, because ngspice draws mismatch in netlist order from one
       stream. Two offset draws differ by about 0.8 LSB against the 0.25 LSB agreement bound.
     - serious
     - Block runs use the unchanged ``ginra`` netlist and seed. Bit weights come from node lad at
       the one-hot codes, the offset from out minus lad. A separate deck must show lad at code 128
       within 1 uV of the transistor run or fail.
     - Model bench of ``signoff/ginra.toml`` (row model_agreement, 2 samples at tt). It runs the
       block deck and the sweep deck of the unchanged netlist with one header, and prints no figure
       and exits 1 when lad at code 128 differs by more than 1 uV. ``tests/test_model.py`` runs the
       two decks with seeds 1 and 2 and sees the check fail (421 uV apart on the schematic ladder).
   * - R2
     - An offset from a buffer-alone deck would not come from the same mismatch runs as DNL and INL.
     - serious
     - The offset figure is taken in the linearity runs, as the worst of out minus lad at codes 8,
       128 and 255.
     - Linearity bench, row offset. Tests of ``ginra.measure.linearity`` with unequal offsets in
       both orders.
   * - R3
     - A self-biased loop can sit at zero current after an operating point that failed silently,
       and a failed ngspice measure keeps the previous value, so a worst-of-three can pass on a
       stale figure.
     - serious
     - Every bench checks that the bias is alive (drop across RB within 0.5 to 2.5 times its
       typical value) and that the output lies within 5 LSB of code times LSB, and prints no
       figure when a check fails. The stability bench checks that each measure ran for its code.
     - The checks in every bench and in ``ginra.post``, with tests that a dead bias fails. The
       planted fault ``startup_never_released`` fails the start-up row at every corner.
   * - R4
     - A start-up or settling figure taken as "stays within 0.5 LSB of its final value" passes a
       circuit that never moves.
     - moderate
     - The start-up figure counts only with the final output at 128 LSB within 5 LSB. The settling
       figure counts only with a step of 1 LSB within 0.5 LSB, and fails if the output never left
       the band.
     - Tests of ``ginra.measure`` with a flat output, a dead reference and a 3 LSB step, all of
       which must fail.
   * - R5
     - At code 8 the output transistor has 15.6 mV across it, so its gain is about 0.6 and a loop
       gain of 60 dB there is impossible.
     - moderate
     - The first stage has self-biased cascodes on its mirror, and the output device is sized so
       that the input pair keeps its VSD at code 8. The stability bench measured 38.7 dB of loop
       gain at code 8 at tt (0.13 LSB of error), short of the 50 dB first stage that the plan
       asked for, because the pair's VSD and the cascodes' headroom pull the output device's size
       in opposite directions. The error fades smoothly over the next codes, so DNL holds. Code 8
       stays in the stability and offset figures.
     - Stability bench at code 8, INL at code 8 in the linearity bench.
   * - R6
     - The settling budget left out the ladder's own capacitance (about 0.27 pF a unit), which
       makes the 127 to 128 glitch at lad about 43 LSB high.
     - moderate
     - Buffer targets raised to about 150 kHz GBW. The settling bench runs the ladder as
       extracted from its drawn array, with its wiring and body capacitance.
     - Settling bench at every corner, on the extracted ladder.
   * - R7
     - A current figure taken as the peak of a transient measures the switch drivers' gate charge
       and the ladder's recharge, not the settled DAC.
     - moderate
     - The current figure is the mean of supply plus reference current over the last 10 us of
       each code of the walk, worst code.
     - Current bench, and a test with 1 mA spikes at every edge that must be left out.
   * - R8
     - Minimum-length switches might sit below threshold at slow.
     - not confirmed
     - The switch uses L = 0.3 um, where the kit's threshold is lower. The vref-side gate measured
       221 ohm at 0.5 V at ss, 1.08 V and 0 C.
     - DNL at slow in the linearity bench, and the switch bench in the crossings record
       (``doc/crossings.md``).
   * - R9
     - The cost of one operating point of the linearity run was not known.
     - note
     - Measured on the first cut. One mismatch sample of 248 operating points took about 7 s at
       tt on one thread (28 ms a point), and the 40 samples of one corner took 37 s on 8 cores.
     - The linearity row's time in the CI run, recorded in the README.
   * - S1
     - The binding DNL and INL rows ask for the extracted ladder, but a linearity bench on the
       schematic ladder could close them, and no row gates the re-simulation with the extracted
       ladder.
     - serious
     - The ladder has its layout key in the whole-DAC configuration, so every bench of the DAC
       runs the ladder netlist extracted from the GDS that the same CI run draws, and a missing
       GDS fails the run.
     - Rows dnl, inl, offset, settling and function of ``signoff/ginra.toml``, on the extracted
       ladder.
   * - S2
     - The kit's DRC deck might apply only the minimum space beside wide metal, so a layout with
       two 0.5 um Metal1 links 0.18 um apart over 3 um could pass DRC.
     - serious
     - A tested script of our own measures LU.b and the wide-metal spacing rules on the generated
       ladder GDS, and CI fails on any violation.
     - ``ginra.rules`` on the drawn ladder in every CI run, and its tests with small layouts that
       pass and fail each rule.
   * - S3
     - The direction of ibias was open to two readings, and a sourcing bias block with a sourcing
       buffer diode would leave ibias with no path to ground.
     - serious
     - The bias block sinks about 100 nA from ibias to vss through an NMOS output, and this
       current flows out of the buffer's own diode-connected PMOS.
     - Every whole-DAC bench, through the alive and output checks.

Second review: corners, layout and model
----------------------------------------

The first circuit was measured at the three corners, over the 40 samples and at the crossings,
and the plan for the drawn ladder and the model was then read against the landed project. The
cases below come from those measurements and that reading. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - At ff and 70 C the output device's VGS falls below the mirror's gate, so the first stage
       sits at the edge of its self-biased cascodes. The loop gain at codes 128 and 255 falls to
       55 dB and the code walk reads 0.65 LSB of error at 1.32 V and at 1.08 V (tt 0.13).
     - serious
     - Regulated cascodes. A small nMOS on each mirror drain drives its cascode's gate, so the
       mirror drains sit at a VGS that tracks the output device's over temperature. A replica
       stack alone reached only 55 to 58 dB at fast (see the design failures). The CI run now
       reads 75.1 dB and 0.209 LSB at fast, and 4.61 uA at tt (extracted ladder, the other
       blocks from their schematics).
     - Own rows ``walk_error`` (0.25 LSB) and ``loop_gain`` (60 dB) of the whole DAC at tt, slow
       and fast, and the same rows in the crossings record.
   * - C2
     - The crossings that the specification's ranges allow had not been run.
     - serious
     - ``make crossings`` runs each block's shortest bench once at slow and cold, fast and hot at
       1.08 V, ss with passives bcs and ff with passives wcs, and, beyond those, ss at 70 C, ff at
       0 C and the mixed corners sf and fs. The switch on-resistance at slow and the leakage of a
       leg at fast are written down against the 380 kohm unit.
     - The crossings record ``doc/crossings.md``, outside CI.
   * - C3
     - The 127 to 128 step glitches by 16 to 20 LSB at the output for 0.6 to 1.3 us, and no row
       bounds it.
     - note
     - The settling bench prints the glitch peak and impulse beside its settling time, and the
       datasheet gives them at the three corners. ``make datasheet`` read 30.0, 26.6 and 30.6 mV
       (15.4, 13.6 and 15.7 LSB) and 53.5, 68.6 and 37.4 nV s at tt, slow and fast, on the
       extracted ladder. That is a little below the 16 to 20 LSB of the case.
     - Settling bench (``glitch_mv`` and ``glitch_nvs``, tests in ``tests/test_glitch.py``), and
       the datasheet.
   * - T1
     - A fault that kills the bias made the measurement script exit 1, which signoff records as an
       error and not as a catch.
     - serious
     - A bench that finds the circuit dead prints one line with the reason and no figure, and
       exits 0, so the row fails. A non-zero exit is kept for a missing, empty or garbled file.
     - Tests of ``ginra.post`` (a dead waveform gives the reason and no figure, a truncated file
       fails), and the fault ``startup_never_released``, caught by the start-up row at tt, slow
       and fast.
   * - T2
     - A check that the extracted median worst DNL lies within 30 % of the schematic's fails about
       one time in ten, because Magic lists the units in another order and each seed draws a
       fresh set.
     - serious
     - No comparison of medians. A row of our own bounds the standard deviation of the DNL at code
       128 of the extracted ladder from below at half the kit's mismatch law (0.115 LSB for the
       first 3/840 um unit, bound 0.0576 LSB, moved with the unit in N1).
     - Row ``ladder_dnl128_sigma`` in the ladder configuration, 40 samples at tt.
   * - T3
     - A layout fault that leaves out a tie strip moves nothing, because LVS treats ties as wires
       and the ladder has no N+ area for LU.b.
     - moderate
     - Only the wrong-node join is planted, with ``fails = "lvs"``.
     - Fault ``ladder_wrong_node`` (leg3_b joined to n5), caught by LVS.
   * - T4
     - A buffer slip cannot move model_agreement, because the weights are read at lad and the
       quadratic offset absorbs a smooth error.
     - moderate
     - The model fault is a switch slip. The bit switch's nMOS to vref has its gate on vss, so
       every leg reaches vref through the pMOS alone (3.8 kohm at tt against 35 ohm to vss, switch
       deck). In a run of the model bench at tt, sample 1, the patched transistor outputs stayed
       within 0.24 LSB of ideal, and signoff's run of the fault at tt read model.error_lsb 0.723
       and 0.724 LSB at its two samples.
     - Fault ``switch_nmos_gate_vss``, with ``fails = "spec:model_agreement"``.
   * - T5
     - The ladder row drives the legs from the reference net and ground, not through the switches.
     - not adopted
     - The drawn ladder has one row on that block alone, and the switches are judged in every row
       of the whole DAC, which simulates the extracted ladder. The row says that no supply acts
       on it.
     - Rows dnl, inl and offset of the whole DAC, on the extracted ladder.

Third review: release, stretch and model dynamics
-------------------------------------------------

The landed DAC was measured at the three corners, at the crossings and from a held dead state, and
the third-stage plan was then read against the landed project, with a Monte Carlo of the ladder and
an RC model of the ladder with the buffer's pole. The cases below come from that reading. No limit
was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - A dead-state figure that waits for the output to return to its code as well as for the
       core would miss a 10 us bound on a healthy circuit at slow (7.4 us for a 1 LSB step there),
       and with the start-up slip the slow item would fail both ways, which is no catch.
     - serious
     - The figure is the time from release until the RB drop enters the alive window and stays
       there. The output within 0.5 LSB of code 128 over the last microsecond of the 60 us run is
       a check that withholds the figure.
     - Bench ``deadstate`` (``benches/deadstate.sp``) and row ``startup_dead`` of our own, at most
       5 us at tt, slow and fast. The measurement has tests for a known answer, a core that never
       comes alive, a re-entry after a dip and a missing or garbled file.
   * - U2
     - Held with ``uic``, every unheld node starts at 0 V and the slip's figure moved by a factor
       of 4 between two ways of holding the state. The slip read 1.4 us at tt, inside the healthy
       range.
     - moderate
     - The state is held by ``.ic`` without ``uic``, so the operating point clamps the held nodes
       and solves the rest around them. No figure is printed unless the RB drop at the first point
       is below 1 mV. The healthy core comes alive for good 42 to 54 ns after release (the RB drop
       overshoots the window for about 40 ns first). With the start-up device's gate on vss it
       takes 6.83 us at tt, 0.53 us at fast and does not come alive within 60 us at slow.
     - Fault ``startup_gate_vss`` with ``fails = "spec:startup_dead"``, caught at tt and slow. It
       was a listed miss before.
   * - U3
     - One time constant on the summed ladder level cannot make the model's step match the
       transistors'. The major-carry glitch comes from the legs reaching lad at different times.
     - moderate
     - Each bit weight reaches lad through its own first-order lag in the Verilog-A model. The
       eight time constants come from one-hot steps at lad in a steps deck of the same netlist and
       seed, each matched where its leg's step enters 10 % of the step for good. A first fit by
       area settled 25 % late (see the design failures). The lags leave the glitch peak at about
       half the transistors' (25 against 48 mV), because a first-order lag holds no delay.
     - Row ``model_settling`` of our own, the model's 127 to 128 settling time over the
       transistors' at the same seed, between 0.7 and 1.4 at tt over the model bench's two
       samples. ``tests/test_model.py`` has a known-answer case for the lags and tests of the fit.
   * - N1
     - The ladder's sigma bound of 0.0576 LSB was half the law for the first unit. For the larger
       unit the law gives less.
     - note
     - The kit's law for 4.7/1329 um gives 0.0638 % a unit, so 0.0727 LSB at code 128, and the
       bound is 0.0364 LSB, with its arithmetic beside the row.
     - Row ``ladder_dnl128_sigma`` in the ladder configuration, 40 samples at tt.
   * - N2
     - The stretch budget rests on the fixed seeds' draws scaling with the unit, which holds only
       while the extracted units keep their order. A fresh set of 40 draws at 2.5 times the area
       misses 0.25 LSB about one time in 60.
     - note
     - Go to 3 times the area if the fixed seeds give more than 0.225 LSB. They gave 0.167 LSB at
       2.48 times the area, so the unit stays at 4.7/1329 um. The linearity yield record of the
       model shows none of 1000 draws at tt above 0.25 LSB (worst 0.203 LSB).
     - Rows dnl and ``dnl_held`` (our own, at most 0.25 LSB over the 40 samples at tt, slow and
       fast), and ``make yield``.
   * - N3
     - The layout's pitch of 4 um is narrower than a 4.7 um unit.
     - note
     - The pitch is the unit's width plus a fixed 1 um gap between bodies, 5.7 um now.
     - ``tests/test_layout.py`` (unit size, count and orientation from the GDS), DRC and LVS in the
       ladder configuration, and ``ginra.rules``.

Fourth review: the rest of the core drawn
-----------------------------------------

The landed DAC was measured on a clean clone, its dead-state waveform at slow was read, and its
current was split by branch. The fourth-stage plan, which draws the bias, the bit switch and the
buffer over the kit's PCells, was then read against the landed project and signoff's manual. V1 to
V4 come from the reading, V5 from the measurements. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - Once a block has a layout key, signoff simulates the netlist extracted from its GDS, and
       writes it even where LVS disagrees. A slip patched into the schematic alone then simulates
       the healthy layout, its row passes and the fault is not caught.
     - serious
     - Every circuit slip in a drawn block is planted in both views, the schematic and the layout
       script, with ``build`` running the script. The three circuit faults moved this way.
     - Faults ``startup_never_released`` (row startup, bias not alive at tt, slow and fast),
       ``startup_gate_vss`` (row startup_dead, 8.12 us at tt and not alive at slow, caught there,
       0.632 us at fast) and ``switch_nmos_gate_vss`` (row model_agreement, 0.723 and 0.728 LSB
       at tt), each run with the extracted blocks. Each faulty copy passes DRC and matches its
       own faulty schematic. The layout-only slip ``bitswitch_layout_gate_vdd`` fails LVS.
   * - V2
     - The buffer's two regulated cascodes are feedback loops that buffer_pm does not break, and
       extraction loads exactly their nodes.
     - moderate
     - cascode3 and cascode4 are labelled on metal, and a row of our own bounds their overshoot
       after a 1 mV step on ibias at 10 %, the overshoot of a two-pole loop at about 60 deg. A
       5 mV input step was tried first and could not see a degraded loop (see the design
       failures).
     - Row ``inner_overshoot`` in ``signoff/buffer.toml`` on the extracted buffer at tt, slow and
       fast. The schematic's loop-break margins come from ``benches/inner_loops.sp`` after
       ``make inner-loops``, run under ngspice outside signoff and outside CI, because signoff
       runs no deck without its listed cell.
   * - V3
     - Ron taken from one operating point reads about 14 % low at fast, because the off gate to
       vss leaks about 0.14 uA from the leg.
     - note
     - Ron is the leg voltage at 1 uA minus the leg voltage at 0 A, both with the code high, over
       1 uA. The vss side is taken the same way with the code low.
     - Row switch_ron in ``signoff/bitswitch.toml`` on the extracted switch (``rc``).
   * - V4
     - The bias bench loaded ibias with two PMOS units, while its next stage is the buffer's whole
       mirror array.
     - note
     - The bias bench loads ibias with the buffer's schematic in its unity-gain connection, input
       at mid-scale.
     - Row bias_start in ``signoff/bias.toml``, 40 samples at tt, slow and fast on the extracted
       bias. Its measurement has tests for a known answer, a hold that failed, a sunk current
       outside its window and a missing or garbled file.
   * - V5
     - Nine resistive switch networks would slow the 120 linearity runs, while the wiring in a
       switch adds about 2 ohm to every leg alike.
     - note
     - The switch's own configuration extracts ``rc`` and the whole DAC ``c``. The extracted
       switch adds 1.53 to 1.78 ohm on the vref side and 1.87 ohm on the vss side.
     - Row switch_ron, and the CI time in the README's run-time section.

Not covered by any row: the bias_start row's check on the sunk current has little room at slow,
where the lowest of the 40 samples sits 2 % above the window's lower edge (0.5 times the typical
145 nA). A fresh seed set could withhold the figure there. The inner-loop margins are a reference
run by hand, not a row.

Fifth review: the macro
-----------------------

The landed DAC with all four leaf blocks drawn was measured on a clean clone, and the plan for the
macro (the top cell placed and routed, the whole DAC extracted as one cell, its LEF) was then read
against the landed project, signoff's manual, the kit's antenna deck and the CI log. W1 to W4 come
from the reading, W5 from the measurements. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The Makefile found layouts by wildcard and named no leaf GDS for the macro, so on a clean
       clone the macro script could run before the ladder's GDS existed, and an edited leaf was
       redrawn while the macro kept the old one, which every configuration that lists only the
       macro would then sign off.
     - serious
     - ``build/gds/ginra.gds`` depends on the four leaf GDS files, the LEF on the macro, and
       ``make test`` on the LEF. Each fault of the whole DAC redraws its leaf and then the macro.
     - The clean-clone CI run. ``tests/test_layout_ginra.py`` draws each leaf afresh and
       compares it with the cell placed in the macro.
   * - W2
     - The model bench copied ``cells/ginra.spice`` beside signoff's netlist and probed
       hierarchical names. With the macro listed, the copy defines a second ``ginra`` whose leaf
       cells are gone, and a command bench's decks are not rewritten to the flat names. The
       datasheet, crossings and yield configurations still listed the leaves.
     - serious
     - The model's decks include signoff's netlist alone and take their probes (``xdut.lad``,
       ``xdut.xbias_rb``) from one table in ``ginra.model``. The datasheet, crossings and yield
       configurations list the macro with its layout and ``c``.
     - Rows model_agreement and model_settling and the fault ``switch_nmos_gate_vss`` in
       ``signoff/ginra.toml``. ``tests/test_model.py`` fails a netlist with no ``ginra`` and a
       hierarchical one. ``make crossings`` and ``make datasheet`` on the macro.
   * - W3
     - Every leaf ties vss to the substrate and LVS takes a tie as a wire, so a vss route left out
       of the macro matches, and every simulation sees an ideal ground. A thin vref rail passes
       every row, because the only ``rc`` row bounds the walk at 5 LSB.
     - serious
     - A test over Metal1 to TopMetal2 and their vias alone: each leaf's vss, vdd and vref rails
       reach the pin of that name, and the drawn resistance of vref and each vss rail is at most
       15 ohm to the farthest switch row and of each leg route at most 10 ohm. The fault
       ``macro_top_vss_missing`` leaves the top row's vss rail out.
     - ``tests/test_layout_ginra.py`` with ``ginra.wiring`` (vref 8.67 and 4.31 ohm, vss 8.98 and
       4.61 ohm to the top and bottom rows, legs 4.96 to 6.84 ohm). The fault is caught by that
       test in ``signoff/macro.toml``. signoff's LVS now also reports a device that reaches its
       net only through the substrate, so the fault fails LVS as well.
   * - W4
     - The code lines to the top row run about 1.5 mm and ended on 0.39 um² of gate with no
       diffusion, against the kit's Ant.b ratio of 200.
     - serious
     - Every switch's code input carries the drain of an off 1/0.13 um NMOS (0.34 um² of N+
       Activ), which the kit's antenna deck counts as a protection diode, in the schematic and
       the layout alike. The kit's ``dantenna`` was drawn first, but ngspice's transient stalls
       on its model once its reverse bias passes 78 mV, and Magic's ``rc`` extraction crashes on
       it (see the design failures).
     - ``make rules`` runs the kit's antenna deck on the macro and fails on a violation (0 on
       this drawing). ``tests/test_layout_bitswitch.py`` checks the protecting drain on the code
       net. On a copy of the switch with 1.5 mm of Metal2 on code, the deck passes with the drain
       and fails Ant.b without it (run by hand, not in CI).
   * - W5
     - Fewer switch fingers were expected to halve the whole DAC's runs at best, while the macro
       adds its own checks and a macro redraw in each whole-DAC fault, about 22 minutes against a
       20 minute budget.
     - moderate
     - The configurations run side by side, each into its own folder outside the project, and
       the switch's gates are one finger each (72 switch transistors in place of 252). Each CI
       stage's time is printed.
     - The CI time in the README's run-time section.

Not covered by any row: the ladder's own wiring capacitance under the no-fill layers, which Magic
drops (3.5 to 21.6 fF on a leg, against the 0.31 pF that each unit puts at its end), and the kit's
density rules on the macro, which signoff runs only on cells marked as finished tiles. The switch's
wiring resistance enters Ron in ``signoff/bitswitch.toml`` and ``signoff/macro.toml`` (``rc``),
and not in the whole DAC's rows, where the macro is extracted with capacitance alone.

Sixth review: power-down and a flat current
-------------------------------------------

The landed macro was measured on a clean clone, and its LEF was tried in OpenROAD with the kit's
technology LEF. The sixth-stage plan, which adds a power-down pin, flattens the current over the
corners and makes the LEF usable by a chip flow, was then read against the landed cells and checked
by arithmetic on the kit's resistor and MOS parameters. X1 to X6 come from the reading, X7 from the
OpenROAD trial. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - RB and Rz on rppd were expected to leave about 7.5 uA at fast. The output stage rises by 2.0
       from tt to fast, more than the core, because the mirrors' and the sink's VDS grow at 1.32 V,
       so the total stays near 8.0 uA.
     - serious
     - The switch's gates move to L = 0.13 um (55 nA of leakage a leg at fast instead of 128) and
       the output stage goes from 34 to 26 units with XM6 scaled from 12 to 9.18 um, so its
       current density stays.
     - Row ``current_corners`` at tt, slow and fast on the macro, and ``switch_ron`` on the switch
       alone.
   * - X2
     - Fewer output units at the same XM6 lower its VGS by about 12 mV at 70 C and starve XM4C
       at fast, and at slow the smaller output stage lengthens settling and wake-up.
     - serious
     - XM6 scales with its units. The wake-up at slow was then 20.1 us on the schematic, over its
       row. Cc went from 36.5 to 28 um with Rz scaled to 28 segments, and the start-up also pulls
       ibias down while it acts (see the design failures).
     - Rows ``loop_gain``, ``walk_error``, ``settling`` and ``wakeup``.
   * - X3
     - A series gate between the vref pin and the rail has no cell, and inside the switch it would
       take Ron at slow over switch_ron's bound.
     - moderate
     - No series gate is used. With the 0.13 um switch the whole DAC draws 0.75 uA in power-down at
       fast (0.50 uA of it from vref through the nine off gates) and 0.034 uA at tt, inside both
       power-down rows, so the gate would add Ron for no row.
     - Rows ``pd_current_tt`` and ``pd_current``. The rails test keeps following metal from the
       vref pin to each switch row.
   * - X4
     - The wake-up at slow was estimated at 17 us against a 20 us row, and a cut of the output
       stage or tail slows it further.
     - moderate
     - Measured on the schematic the output rose at 62 mV/us, set by the output stage's current
       into 20 pF rather than by the tail's slew, and then overshot while out1 recovered. The
       smaller Cc and the ibias kick bring the macro to about 18.7 us at slow.
     - Row ``wakeup`` at slow.
   * - X5
     - An RB sized for 531 kohm (about 2040 squares) would raise every current.
     - note
     - RB is sized for the 555 kohm that the rhigh RB simulated at tt (the kit's rhigh model
       narrows the width twice), eight 0.5/136.3 um rppd segments, 554.8 kohm.
     - Row ``current_corners`` at tt, against the landed 4.59 uA.
   * - X6
     - A start-up held off by clamping node s alone lets the leak devices feed the clamp for the
       whole power-down, and the account left out the gate current of the devices held on.
     - note
     - MS1a's gate moves to pd, so power-down cuts the leak from vdd, and s is also held low. Every
       power-down figure comes from a transient that includes gate current. The fault
       ``startup_ungated_in_pd`` leaves both out.
     - Rows ``pd_current_tt`` and ``pd_current``, and the fault at tt, slow and fast.
   * - X7
     - The LEF gave no pin a direction or use, and the 2.0 um vdd pin at TopMetal2's minimum
       width and space was hard for a router to reach.
     - serious
     - Every pin gets its class and use as Magic port properties from one pin table, vdd, vss and
       vref are 3.5 um wide and 2.5 um apart with TopMetal1 under them, and ``make lef`` routes
       the placed macro in OpenROAD with the kit's technology LEF and fails on any access error,
       violation, unrouted net, or a supply pin that does not read as power or ground.
     - ``make lef`` in CI, through ``make test``.
   * - X8
     - The datasheet gave 8 us of settling for every code change, but a bench times only the 127
       to 128 step.
     - note
     - The datasheet's Operation section bounds that step alone.
     - Row ``settling``, for that step only.
