.. ----------------------------------------------------------------------------
.. design_review.rst: faults found in the plan and their fixes
.. ----------------------------------------------------------------------------

=====================
devmono design review
=====================

1 Scope
=======

The plan was reviewed before any design work, by reviewers who had only the
specification and the plan. They worked concrete cases through it and
reported the faults they could show. Each fault below was fixed in the plan
before the circuits were drawn. No limit was eased.

2 Findings
==========

The table below lists each failing case, its severity, the fix and the test
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With no vref decoupling and 50 ohm of source, the MSB move pulls vref
       down by 0.75 V, still 48 mV low 312 ns later (12 LSB near code 767).
     - high
     - Board network fixed (10 ohm, 100 nF, 1 ohm and 2 nH of pin and bond
       wire) and 20 pF of cap_cmim on vref inside sar_core.
     - dc prints the vref droop at each decision; rows main_tt and
       main_corners.
   * - R2
     - Model weights from the array alone miss about 160 fF of top-plate
       parasitics, about 10 LSB of model error at the +-0.9 V inputs.
     - high
     - Group steps are measured on sar_core with samplers and comparator
       attached, at each step's common mode.
     - Row model_agreement at every corner: 0, 1 and 1 LSB at tt, ss_cold
       and ff_hot, and fitted gain errors of 2.230, 2.123 and 2.341%
       against the transistors' 2.214, 2.118 and 2.277% (CI run of
       352e84e). A model test (tests/test_model_fit.py) in which 100 fF more
       on each top plate must raise the fitted gain by about 1.4%, and
       ``python3 -m model.params --corner tt --extra-top-ff 100`` on the
       extracted cells, whose fitted gain rose by 1.37% (2026-12-25).
   * - R3
     - Switch off leakage at 85 C and ff droops a side by 1 LSB or more over
       the 5.6 us hold, and no bench looked at it.
     - high
     - Differential droop of 0.25 LSB at most at ff_hot sizes the switch.
     - sampler prints droop_lsb from a full-scale hold with the bottom
       plates moved; dc at ff_hot.
   * - R4
     - A bootstrapped switch with an NMOS charging device exceeds 1.32 V
       (about 2.6 V at power-up with the capacitor empty).
     - high
     - Topology bounded in every phase; stress measured from power-up, at
       0 V and 1.0 V inputs and at 0 dBFS.
     - Row sampler_stress at every corner; the ss, 1.32 V, -40 C crossing
       outside CI (1.0640 V, devmono crossings, section 2).
   * - R5
     - The offset-shift row needs about 24 um2 per input device, which broke
       a 5% top-plate budget, and the latch offset had no budget.
     - high
     - Comparator sized for offset shift first, with a preamplifier gain of
       4 or more at common mode 0 V; top-plate budget 8% of the array.
     - Row comp_offset_shift, 30 samples; comp_offset prints gain and offset
       at each common mode.
   * - R6
     - At common mode 0 V and ff_hot the preamplifier gain falls to about 1,
       so the latch noise is not divided down.
     - high
     - Gain of 4 or more at common mode 0 V; the latch term is printed on
       its own and enters the model.
     - comp_noise prints gain, latch term and total at each common mode;
       the model takes the preamplifier and latch terms at each common mode
       from its own comp_noise run, and row sndr gave 60.79 dB at ss_cold
       and 60.49 dB at ff_hot (CI run of 352e84e).
   * - R7
     - Transition pairs at ideal code centres no longer straddle the major
       transitions once the gain error reaches a few percent.
     - medium
     - Pairs at ideal codes 252/279, 509/514 and 745/772.
     - dc prints each code; a one-unit error in the 256-unit group, run once
       outside CI, gave 0.862 LSB against 0.496 LSB at ss_cold (devmono
       crossings, section 3).
   * - R8
     - The sixteen-input run twice per corner took 190 to 230 CPU minutes.
     - medium
     - One transistor run per corner; dc carries the model comparison.
     - Wall time of each whole signoff run, in the README.
   * - R9
     - A 40% or 60% duty clock leaves 250 ns, not 312 ns, for each half
       cycle.
     - low
     - Every budget set against 250 ns.
     - Row comp_resolve; dc at ss_cold with 40% and 60% duty, outside CI,
       0.496 LSB each (devmono crossings, section 3).
   * - R10
     - No reset state: with sample high in reset the bootstrap capacitors
       never charge, and the dc bench threw away the first conversion.
     - medium
     - In reset sample, comp_clk, dp, dn and done are low; the first
       conversion after release is valid.
     - dc scores the first conversion from power-up (first_error_lsb);
       the logic bench asserts reset at six points of a conversion and
       releases it at six clock phases, checks every output in reset and
       the next conversion, and counts unknown outputs from time 0. Rows
       logic_bench and logic_reset, 0 and 0 (CI run of 352e84e).

3 Second review
===============

A second reading of the plan raised the case below. It held in simulation
and was fixed in the sampler.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The input port allows any source impedance up to 1 kohm, but every
       bench used exactly 1 kohm. A 0 to 1.0 V step from 50 ohm during
       tracking puts the boost plus the drop across the switch between gate
       and top plate: 1.744 V at ff_hot in the first cut.
     - high
     - An 8 kohm rppd between the pin and the node shared by the switch and
       its bootstrap capacitor (3 kohm still gave 1.345 V).
     - The sampler bench steps one input from 50 ohm during tracking and
       prints that segment's stress on its own; row sampler_stress.

4 Review of the samplers on vref
================================

The first cut missed sampler_stress at ff_hot only, because there vdda
equals the 1.32 V limit and every device switched rail to rail on it exceeds
the limit by its edge kick. The plan moved the bootstrap charge and the
phase logic of both samplers onto vref. That change was reviewed by hand
against the netlist, and the cases below were fixed before the new sampler
was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - A sample receiver inside the sampler, made of an NMOS pass device
       gated from vref and a PMOS keeper, lifts its node only to vref less a
       threshold (0.45 to 0.50 V at ss_cold). That is the next inverter's
       trip point, so the track edge can be delayed without bound.
     - high
     - A kit standard cell (sg13g2_buf_2) powered from vref in sar_core
       shifts sample from the vddd level to the vref level, so the samplers
       receive 0 to 1.0 V.
     - The sampler benches print the track-edge delay at every corner:
       2.62, 3.67 and 2.02 ns at tt, ss_cold and ff_hot on the extracted
       sampler in the CI run of beb09e5; dc at ss_cold met (0.496 LSB) in
       the same run.
   * - C2
     - With vref late or absent while vdda, the inputs and the controller
       are up, an input-side PMOS whose well sits on vref is forward-biased
       from the input through the rppd, about 50 uA per side into vref and
       the substrate.
     - medium
     - Every PMOS with a terminal on the input side keeps its well on vdda.
     - The sampler benches hold vref at 0 V for 5 us after the supplies are
       up and print the current into vref, 0.039 to 0.056 uA in the CI run
       of beb09e5; sampler_stress over that stretch (at most 1.0682 V).
   * - C3
     - The plan still quoted a tracking time constant of about 11 ns. With
       the input rppd it is about 92 ns at ss_cold and cap_wcs, which leaves
       about 2.4 us for the track edge.
     - low
     - Figure and slack corrected in the plan.
     - Track-edge delay, as for C1 (3.67 ns at ss_cold).

5 Review at the first full build
================================

The review of the first full build, which met every row of the
specification, found the cases below. B5 and B6 were mended when the
comparator and the sampler were redrawn for the core, and B6's top-plate
match waits for the drawn core; section 6 marks what waits in the same way.
The figures in the last column come from the CI run of c333867 pinned to
two cores (README, section 1) unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - CI on a loaded machine: dc did not finish in its 20 minutes at any
       corner. Pinned to two cores on a quiet machine CI took 63 minutes
       (116 minutes of CPU), with dc at 16.6 of its 20 minutes, because
       the configurations ran side by side and dc and sndr started model
       runs of their own beside their transistor runs.
     - high
     - Configurations in turn, one signoff worker a core that CI may use;
       every command bench simulates one run at a time; the offset search
       stops after a fixed count of steps; the sampler's distortion record
       is 19 conversions; the DNL ramp gives 32 conversions a code; the
       unused comparator gain runs are gone; the driver fault is aimed at
       core_weight_error; every bench's minutes at least twice its slowest
       two-core run (design notes 4.2).
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone: 2425 s of wall
       time and 76.4 minutes of CPU, every bench inside half its limit; the
       per-bench table is in the README. A second run on 812ad05, after a
       restart of the machine: 3254 s and 103.0 minutes, the same figures,
       every bench still inside half its limit.
   * - B2
     - dc fitted every code, so a run with over-range inputs scored 7 LSB,
       and excusing an input by its own code would hide a lost range.
     - medium
     - Over-range decided from the input: inputs within +-0.926 V are
       fitted and scored, inputs beyond +-0.95 V must give 0 or 1023 and
       are followed by a scored conversion, and inputs between are refused
       (design notes 4.3).
     - tests/test_codes.py and tests/test_waves.py, with codes at both
       rails inside and beyond the range; dc at tt with -1.05 and +1.05 V,
       outside CI (README): both at their rail, recovery 0.219 LSB, code
       error 0.418 LSB.
   * - B3
     - model_agreement counts whole codes, so a model 0.1 LSB off and one
       0.9 LSB off score alike.
     - medium
     - dc prints the model's gain and offset against the transistors',
       the model's line taken through each input dithered over one LSB;
       rows model_gain_diff (at most 0.2%) and model_offset_diff (at most
       0.25 LSB), the project's own.
     - model_gain_diff_pct 0.0048, 0.0162 and 0.0510% and
       model_offset_diff_lsb 0.0744, 0.0660 and 0.0830 LSB at tt, ss_cold
       and ff_hot.
   * - B4
     - The routed report charges an idle flip-flop about three times what
       its transistors draw, because OpenSTA adds the clock pin's
       unconditional internal-power group to the conditional ones.
     - medium
     - The locked row keeps the report; the flow bench prints beside it
       the same design with the clock pins' unconditional groups left out,
       and the datasheet says which is which (design notes 7.2).
     - flow bench: power_uw 4.8205, power_conditional_uw 2.98 uW;
       ``make dff-power`` for the single flip-flop.
   * - B5
     - The extracted bootstrap capacitor is about 9.9 times its boosted
       nodes at cap_bcs, under the plan's 10.
     - medium
     - Sampler redrawn at 58.9 x 45.2 um with the switch pair and the
       bootstrap devices under the capacitor, gate on 11.4 um of Metal2 and
       boost on 4.6 um of Metal3; the boost n-well simulated as the kit's
       junction from its drawn area and perimeter; the row boost_ratio, at
       least 13, the project's own (design notes 3.12 to 3.15).
     - boost_ratio in the sampler bench: 38.94, 44.58 and 20.79 at tt, ss_cold and ff_hot
       in the CI run of 900588f.
   * - B6
     - The comparator's inp and inn both leave its left edge; din and dip
       are open from above.
     - medium
     - Comparator redrawn at 32.5 x 43.55 um: inp on the left edge and inn
       on the right, each a Metal4 bar with the same neighbours; the load
       capacitors over the input pair with their vss plates on TopMetal1,
       and no metal above Metal4 besides them (design notes 2.11 to 2.14).
       The top plates' match waits for the drawn core.
     - ``make pex`` in the CI run of 900588f: inp/inn 17.477 and 17.770 fF, din/dip
       25.704 and 25.786 fF, lp/ln 18.019 and 18.009 fF; drawn offset at tt (sndr's comparator run,
       no mismatch) +0.039 to +0.059 mV over common mode 0 to 0.5 V; Metal5 and
       TopMetal1 only over x within +-10.7 um, y 18.25 to 25.95 um, and no
       TopMetal2 (KLayout query of the GDS); DRC and LVS clean. Waiting:
       the core's top_plate_match_ff.
   * - B7
     - The model's comp_gain was fitted, written and read, and never used.
     - low
     - Removed, with the two transient runs a common mode that took it
       (design notes 6.4).
     - tests/test_model_blocks.py and tests/test_model_sv.py read the
       parameter file without it.
   * - B8
     - The datasheet stated a 4-cycle reset that no bench applied, a
       controller power of 5.60 uW from no named run, and areas not read
       from the routed database.
     - low
     - dc run at ss_cold with rst_n low for 4 cycles; the 5.60 uW figure
       dropped; the flow bench reads the areas from the routed database.
     - ``python3 -m benches.dc --corner ss_cold --reset-cycles 4
       --no-model`` outside CI: first conversion 0.214 LSB from the line,
       code error 0.496 LSB; flow bench areas in the datasheet.
   * - B9
     - model/params.py imported the standalone harness from benches/dc.py
       while dc imported the model, and the steps deck repeated dc's board.
     - low
     - harness/board.py holds the board deck and the harness for runs
       outside signoff, used by dc, the model's steps run and the
       crossings runner; model/ imports nothing from benches/.
     - tests/test_crossings.py (cell netlists); dc and the model's steps
       run in CI.
   * - B10
     - The held plates trail the input while the model sampled at the
       clock edge, so near Nyquist the model's codes differed from the
       transistors' by up to 11 LSB.
     - medium
     - The model's sampler run measures the aperture delay and the model
       takes each input that long before the sampling instant; the
       sampler bench prints the delay at every corner (design notes 6.3).
     - tests/test_model_sv.py converts a sine near Nyquist with and
       without the delay; tests/test_sampler.py and
       tests/test_model_blocks.py measure known delays; track_delay_ns
       78.15, 93.08 and 65.02 ns at tt, ss_cold and ff_hot.
   * - B11
     - measure/spectrum.py counted the one-sided Nyquist bin twice.
     - low
     - Counted once (design notes 6.5).
     - tests/test_spectrum.py puts power at Nyquist.
   * - B12
     - The offset shift held only for the first decision after power-up;
       no supply order was given, though vref without vdda forward-biases
       a sampler PMOS junction.
     - low
     - Offset narrowed in README and datasheet; order in datasheet.
     - None: documents only.

6 Review of the change "whole core drawn, conversion on demand"
===============================================================

The plan was changed to draw the arrays, a driver bank and the core's top
cell, to budget CI for two cores and to convert on demand. The cases below
were found in that change. Only the scoring part of D1 is built here; the
rest waits for the steps that draw the core and the macro.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Excusing inputs whose codes are 0 or 1023 would let a top-plate
       parasitic of 12% pass, the end inputs clipping and dropping out of
       the fit.
     - high
     - Over-range decided from the input (B2); the top plates' 8% budget
       and 3 fF match as rows of the core's configuration.
     - Scoring: as B2. Waiting: top_plate_budget_pct and
       top_plate_match_ff on the drawn core.
   * - D2
     - A host that drops start when done rises gets a second conversion.
     - medium
     - Pin timing stated as the synchroniser gives it, and a busy output.
     - Waiting: conversion on demand is not built yet.
   * - D3
     - vssa and vssd as one net with two pins cannot pass LVS.
     - medium
     - One ground pin, vss, for core and macro; the controller placed
       only in the macro.
     - Waiting: the core's and the macro's LVS.
   * - D4
     - At a 4.4 um pitch the Metal5 bottom plates break Mn.b and Mn.e.
     - medium
     - 4.5 um pitch.
     - Waiting: the drawn array's DRC.
   * - D5
     - A controller budget of 1.25 uW cannot be met as the report charges
       it.
     - medium
     - Budget set bottom-up at 1.6 uW; the 25 fJ goal printed as unmet
       until a report shows it.
     - Waiting: the controller for conversion on demand.

7 Review of the work plan for the drawn core
============================================

The work toward the drawn core was cut into four steps: CI on two cores,
the comparator and sampler redrawn, the arrays and driver banks drawn, and
the core drawn. The cases below were found in that plan. The figures come
from the CI run of 900588f pinned to two cores (README, section 1).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - A per-bench time table taken before the cuts needs a second full
       two-core run, over 200 minutes with the dc runs outside CI.
     - medium
     - The table comes from each step's own CI run.
     - README, section 1, from the CI run of 900588f.
   * - E2
     - A pool inside dc sized to the cores still puts about ten runs on
       two cores, because signoff counts a command bench as one run.
     - high
     - Every command bench starts its simulations one at a time, and the
       configurations run one after another.
     - ``taskset -c 0,1 bash .ci/run``: 2986 s of wall time and 94.4 minutes of CPU, every run inside half its bench's limit.
   * - E3
     - "No metal above Metal4" on the comparator forbids its own MIM
       loads.
     - medium
     - No metal above Metal4 besides the load capacitors, whose vss
       plates are on TopMetal1 over din and dip.
     - As B6: DRC, pair capacitances and the GDS query.
   * - E4
     - A boost ratio read as the gate's rise over vref depends on the
       input and misses the capacitor's own side.
     - medium
     - boost_ratio from the fall of the switch's Vgs between the 0 and
       1.0 V DC inputs, with the boost n-well in the run, solved with each
       conversion's precharge level (design notes 3.14 and 3.15).
     - tests/test_sampler.py with known ratios in both orders and a
       settling precharge; boost_ratio as in B5.
   * - E5
     - A top-plate budget summed from the extracted wiring alone misses
       the comparator input and the switch junction.
     - high
     - The budget row measures all the capacitance on each top plate in
       a transistor run of the extracted core.
     - Waiting: top_plate_budget_pct on the drawn core.
