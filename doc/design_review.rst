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
