.. ----------------------------------------------------------------------------
.. datasheet.rst: devmono 10-bit SAR ADC macro datasheet
.. ----------------------------------------------------------------------------

=========================================
devmono 10-bit 100 kS/s SAR ADC datasheet
=========================================

1 Design
========

devmono is a 10-bit, 100 kS/s differential successive-approximation ADC
hard macro on IHP SG13G2 for a wireless sensor node. Each input is sampled
onto the top plate of a 9-bit binary-weighted cap_cmim array (512 units of
3.0 x 3.0 um, about 14 fF each) by a constant-Vgs bootstrapped NMOS switch,
whose bootstrap charge and phase logic run from Vref. The first decision
compares the sampled inputs directly. Each later decision moves one bottom
plate of the higher side from Vref to ground (monotonic switching), so the
comparator's input common mode falls from 0.5 V to about 0 V in every
conversion. The comparator is a PMOS-input double-tail design with a NAND
SR latch, sized for that excursion. Inverter drivers powered from Vref move
the bottom plates. A synchronous SystemVerilog controller, placed and
routed with the kit's standard cells, runs the sixteen cycles of each
conversion from the 1.6 MHz clock. Nothing in the macro is biased by a
current.

.. code-block:: text

    vinp --[sar_sampler]--+-- top_p ---------------+
                 ^        |                        +--> sar_comparator --> outp, outn
        sample on vref    sar_array (p)            |        ^ comp_clk
                          9 x sar_driver from vref |        |
    vinn --[sar_sampler]--+-- top_n ---------------+        |
                                                            |
    clk, rst_n --> sar_ctrl --> sample, comp_clk, dp[8:0], dn[8:0], data[9:0], done

2 Ports
=======

The macro's ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 8 76

   * - Port
     - Dir
     - Description
   * - vinp, vinn
     - in
     - differential input, each 0 to 1.0 V around 0.5 V, source impedance up
       to 1 kohm
   * - vref
     - in
     - 1.0 V reference for the bottom-plate drivers, the dummy units and the
       samplers. vdda must be up before vref is applied and stay up until
       vref is removed, because a PMOS source on vref lies in an n-well on
       vdda in each sampler.
   * - vdda, vssa
     - supply
     - analog supply and ground, 1.08 to 1.32 V
   * - vddd, vssd
     - supply
     - controller supply and ground, the same voltage as vdda
   * - clk
     - in
     - 1.6 MHz, 40 to 60% duty
   * - rst_n
     - in
     - active low, asserted asynchronously and released synchronously; held
       low for at least 4 clk cycles after power-up
   * - data[9:0]
     - out
     - offset-binary code, 1023 at positive full scale, updated at the start
       of cycle 15
   * - done
     - out
     - high during cycle 15 of each conversion

3 Operating conditions
======================

The macro is specified over the conditions below. Full scale is 2.0 V
differential around 0.5 V, so one LSB is 1.953 mV.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - vdda, vddd (V)
     - 1.08
     - 1.20
     - 1.32
   * - vref (V)
     - 
     - 1.0
     - 
   * - Temperature (C)
     - -40
     - 27
     - 85
   * - Sample rate (kS/s)
     - 
     - 100
     - 
   * - clk duty (%)
     - 40
     - 50
     - 60

vdda must be up before vref is applied and stay up until vref is removed,
because a PMOS source on vref lies in an n-well on vdda in each sampler.

Every figure in section 5 was taken at the three corners below, with vref
at 1.0 V from the board through 10 ohm, 100 nF (0.1 ohm) at the board and
1 ohm with 2 nH for pin and bond wire, and each input through 1 kohm.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typ
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

4 Timing
========

A conversion takes sixteen cycles of 625 ns. The comparator decides in the
low half of a cycle and the array settles in the high half, as the table
shows. Decision k sets data[10-k] and is taken at a common mode of about
0.5 V / 2^(k-1).

.. list-table::
   :header-rows: 1

   * - Cycle
     - High half
     - Low half
   * - 0
     - sample rises, every bottom plate returns to vref
     - tracking
   * - 1 to 4
     - tracking
     - tracking
   * - 5
     - sample falls at the rising edge (sampling instant)
     - decision 1, common mode 0.5 V
   * - 6 to 14
     - decision k-5 latched, group 2^(14-k) of the higher side moves to
       ground
     - decision k-4
   * - 15
     - decision 10 latched, data and done updated
     - idle

The held value is the input as it was a short time before sample falls,
the aperture delay, because the source and the input rppd charge the array
through the switch. The sampler bench measures it from the phase of the held
sine against its source: 77.6 ns at tt, 91.9 ns at ss_cold and 64.7 ns at
ff_hot with a 1 kohm source (CI run of 900588f, section 5). The model takes
the same delay from its own sampler run at each corner.

While rst_n is low, sample, comp_clk, dp, dn and done are low, so the
bootstrap capacitors charge. The first conversion after release starts at
cycle 0 and is valid. A reset in mid-conversion abandons that conversion,
and the next one is valid. The shortest reset after power-up, 4 cycles, was
run at ss_cold outside CI (``make short-reset`` on the tree of c333867,
with the first drawing of the comparator and the sampler, 2026-12-25): the
first conversion lay 0.214 LSB from the fitted line, as after the 8 cycles
that the dc bench holds. It was not run again on the redrawn cells.

5 Performance
=============

The table below holds every row of the specification. All figures come from
the CI run of commit 900588f (``.ci/run`` on a clean clone pinned to two cores, 2026-12-25, 22:19 to 23:09 UTC, 2986 s), whose ``signoff run`` ended SIGNOFF PASS for ``signoff/devmono.toml``, ``signoff/sar_comparator.toml`` and ``signoff/sar_sampler.toml``. "Extracted" means that the comparator and the sampler were
simulated as Magic extracted them from their layouts (capacitance only),
with the arrays and drivers from their schematics. "Model" means the
real-number SystemVerilog model, fitted at the same corner from block runs
on those netlists.

Rows measured at one corner only are given in the tt column: the mismatch rows and power at typical as the specification sets them, and the controller's rows, whose flow and logic simulation set their own corners (slow is 1.08 V and 125 C, fast is 1.32 V and -40 C).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - From
   * - main_tt, main_corners: code error from the fitted line, sixteen DC inputs (LSB)
     - at most 1
     - 0.44
     - 0.41
     - 0.497
     - extracted
   * - comp_noise: comparator noise, preamplifier estimate, worst common mode (uV rms)
     - at most 450
     - 172.96
     - 123.97
     - 216.45
     - extracted
   * - comp_offset_shift: offset change over common mode 0 to 0.5 V, first decision after power-up, 30 samples (mV)
     - at most 1
     - 0.156
     - 
     - 
     - extracted
   * - comp_resolve: clock edge to decision for 0.5 mV, worst common mode (ns)
     - at most 150
     - 14.95
     - 30.00
     - 10.07
     - extracted
   * - sampler_thd: THD at -1 dBFS near Nyquist, loaded by the array (dBc)
     - at most -66
     - -78.38
     - -77.75
     - -76.75
     - extracted
   * - sampler_stress: largest terminal-pair voltage of any sampler device (V)
     - at most 1.32
     - 1.1119
     - 1.1658
     - 1.0800
     - extracted
   * - power_analog: vdda and vref power of the core (uW)
     - at most 10
     - 0.855
     - 
     - 
     - extracted
   * - power_logic: routed controller power, the report as the kit's Liberty gives it (uW)
     - at most 10
     - 4.82
     - 
     - 
     - routed layout
   * - power_uw goal: power_analog plus power_logic (uW)
     - at most 10
     - 5.68
     - 
     - 
     - extracted, routed layout
   * - sndr: SNDR at -1 dBFS near Nyquist (dB)
     - at least 57
     - 60.67
     - 60.73
     - 60.36
     - model
   * - sndr_stretch: the same, stretch row (dB)
     - at least 59
     - 60.67
     - 60.73
     - 60.36
     - model
   * - model_agreement: largest model against transistor code difference, sixteen inputs (LSB)
     - at most 1
     - 1
     - 0
     - 1
     - model, extracted
   * - dnl_stretch: largest DNL under capacitor mismatch, worst of 30 samples (LSB)
     - at most 0.5
     - 0.156
     - 
     - 
     - model, array schematic
   * - logic_bench: failed checks of the self-checking bench
     - 0
     - 0
     - 
     - 
     - RTL in Icarus
   * - logic_reset: outputs unknown after reset
     - 0
     - 0
     - 
     - 
     - RTL in Icarus
   * - flow_drc: violations after detailed routing
     - 0
     - 0
     - 
     - 
     - routed layout
   * - flow_setup_slow, flow_hold_slow: worst slacks, slow corner, 5% derate (ns)
     - at least 0
     - 9.65, 0.374
     - 
     - 
     - routed layout
   * - flow_setup_fast, flow_hold_fast: worst slacks, fast corner, 5% derate (ns)
     - at least 0
     - 9.854, 0.128
     - 
     - 
     - routed layout

With the comparator clocked every cycle, as in a conversion, the offset
moves further with common mode than the comp_offset_shift figure above
shows.

The rows of the project's own below are judged in the same run beside the
specification's.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - From
   * - model_gain_diff: model's fitted gain against the transistors' (%)
     - at most 0.2
     - 0.0613
     - 0.0353
     - 0.0321
     - model, extracted
   * - model_offset_diff: model's fitted offset against the transistors' (LSB)
     - at most 0.25
     - 0.0043
     - 0.0717
     - 0.0159
     - model, extracted
   * - core_weight_error: largest unit-group step on sar_core against its binary share (LSB)
     - at most 0.25
     - 0.0336
     - 0.0351
     - 0.0364
     - extracted
   * - boost_ratio: bootstrap capacitor over its load on the boosted nodes, boost n-well included
     - at least 13
     - 38.94
     - 44.58
     - 20.79
     - extracted
   * - driver_settle: MSB group settled to 0.5 LSB (ns)
     - at most 150
     - 20.55
     - 27.38
     - 14.17
     - schematic

The figures below were printed by the same run beside the rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Model SFDR (dB)
     - 76.56
     - 76.65
     - 76.17
   * - Model ENOB (bits)
     - 9.785
     - 9.795
     - 9.735
   * - Model THD (dB)
     - -76.21
     - -76.20
     - -75.40
   * - Sampler THD in the model's short sine run (dBc)
     - -78.56
     - -76.79
     - -76.55
   * - Aperture delay, sampler bench (ns)
     - 77.60
     - 91.91
     - 64.69
   * - Aperture delay, the model's own sampler run (ns)
     - 75.89
     - 89.86
     - 63.32
   * - Gain error, transistors (%)
     - 2.240
     - 2.214
     - 2.382
   * - Gain error, the model's line on the same inputs (%)
     - 2.302
     - 2.179
     - 2.414
   * - Offset, transistors (LSB)
     - -0.023
     - -0.084
     - 0.034
   * - Offset, the model's line on the same inputs (LSB)
     - -0.027
     - -0.013
     - 0.018
   * - First conversion after reset, error (LSB)
     - 0.200
     - 0.089
     - 0.477
   * - Sampler droop over the hold, full scale (LSB)
     - 0.017
     - -0.002
     - 0.094
   * - Comparator preamplifier gain at common mode 0 V
     - 7.86
     - 10.40
     - 7.37
   * - Comparator noise with the latch term at common mode 0 V (uV rms)
     - 173.6
     - 124.3
     - 217.1
   * - Comparator offset, no mismatch, first decision after power-up, common mode 0 V (mV)
     - 0.049
     - 0.010
     - -0.029
   * - MSB group settling to 0.5 LSB, own row driver_settle (ns)
     - 20.55
     - 27.38
     - 14.17

The largest DNL of the 30 mismatch samples ranged from 0.031 to 0.156 LSB (median 0.063 LSB) and the largest INL reached 0.201 LSB, with no missing code. The DNL figure is resolved to 1/32 LSB, because the ramp gives 32 conversions per code. From the routed database, the controller has 209 cells with 3137.1 um2 of cell area and 463 fillers with 4624.9 um2, in a core of 89.28 x 86.94 um (7762.0 um2, 40.4% utilization) and a die of 15556.3 um2.

6 Power
=======

The power at tt (1.2 V, 27 C) is split by part below. Analog power is taken
from the sixteen-input transistor run, and the controller's from
OpenROAD's report on the routed design with switching activity from a
gate-level simulation of 64 conversions.

.. list-table::
   :header-rows: 1

   * - Part
     - Source
     - Power (uW)
   * - vdda: comparator and analog leakage
     - sixteen-input transistor run
     - 0.348
   * - vref: drivers, arrays, samplers and their level-shift cell
     - sixteen-input transistor run
     - 0.507
   * - Controller (vddd)
     - routed controller's power report, the kit's Liberty as it stands
     - 4.821
   * - Total
     - 
     - 5.675

The controller's figure is OpenROAD's report with the kit's typical Liberty as it stands, which the locked row power_logic judges. That Liberty gives each flip-flop's clock pin an unconditional internal-power group beside its conditional ones, and OpenSTA adds both, so each clock edge is counted twice. The flow bench also prints power_conditional_uw, the same design and activity with those 14 groups left out of a copy of the Liberty: 2.98 uW in the same run. It is not a row. On one flip-flop clocked at 1.6 MHz the kit's transistor netlist in ngspice draws 32 nW, the report 86 to 103 nW and the report without those groups 35 to 52 nW (``make dff-power``, 2026-12-25). The clock tree uses the kit's smallest buffer and the logic is mapped for area.

7 Area
======

The comparator and the sampler are measured from their layouts, as
signoff's LVS step reports them in the run of section 5. The arrays,
drivers and decoupling capacitor are not drawn yet, so the macro's area is
an estimate, with each array unit on the 4.5 um pitch of the planned
array.

.. list-table::
   :header-rows: 1

   * - Block
     - Source
     - Count
     - Area (um2)
   * - sar_comparator
     - drawn, 32.5 x 43.55 um
     - 1
     - 1415
   * - sar_sampler
     - drawn, 58.9 x 45.2 um
     - 2
     - 5326
   * - sar_array
     - estimate, 34 x 18 units with the dummy ring on a 4.5 um pitch
     - 2
     - 24786
   * - vref decoupling
     - four 57.7 um cap_cmim squares
     - 1
     - 13317
   * - sar_driver
     - estimate, about 5 um2 each
     - 18
     - 90
   * - sar_ctrl
     - routed core, 89.28 x 86.94 um at 40.4% utilization
     - 1
     - 7762
   * - Sum
     - 
     - 
     - 52696

With about a fifth more for wiring between the blocks, the macro would take
about 0.063 mm2.

The comparator's matched nets carry the extracted capacitances below
(``make pex`` in the run of section 5). Its drawn offset, the offset with no
mismatch on the first decision after power-up, from the model's comparator
run in the same run, is +0.039 to
+0.059 mV over common mode 0 to 0.5 V at tt.

.. list-table::
   :header-rows: 1

   * - Pair
     - First (fF)
     - Second (fF)
     - Difference (fF)
   * - inp/inn
     - 17.477
     - 17.770
     - -0.294
   * - din/dip
     - 25.704
     - 25.786
     - -0.081
   * - lp/ln
     - 18.019
     - 18.009
     - +0.010

The sampler's bootstrap capacitor is at least 20.8 times all that
hangs on its boosted nodes, the boost n-well included (boost_ratio in
section 5).

8 Curves
========

The curves below are drawn by ``make plots`` from the run folders of the
run named in section 5, and the layouts by ``make pictures``.

.. figure:: model_spectrum.png

   Model spectrum at the worst corner, 4096 samples, -1 dBFS near Nyquist.

.. figure:: comparator_noise.png

   Comparator input-referred noise against common mode, extracted layout
   (estimate from .noise over the integration window).

.. figure:: comparator_offset.png

   Comparator offset against common mode, first decision after power-up,
   30 mismatch samples at tt, extracted layout.

.. figure:: dnl_sample.png

   DNL from the model's code density with the arrays of one mismatch
   sample at tt.

.. figure:: sar_comparator.png

   sar_comparator layout.

.. figure:: sar_sampler.png

   sar_sampler layout.

9 Rows not met
==============

Every row of the specification was met in the run of section 5, the stretch rows included, so no row is listed as unmet. The model's agreement row counts whole codes and was met with no margin at tt and ff_hot, where one of the sixteen codes each differed by 1 LSB; the rows model_gain_diff and model_offset_diff, which resolve the model's line to a few hundredths of an LSB, put its gain within 0.062% and its offset within 0.072 LSB of the transistors' at every corner. The arrays, drivers and decoupling capacitor are not drawn yet, so they are simulated from their schematics, with estimated wire loads in the array.

10 Later versions
=================

A 12-bit version with redundant weights would follow.
