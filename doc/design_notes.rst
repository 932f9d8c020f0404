.. ----------------------------------------------------------------------------
.. design_notes.rst: design failures met and their fixes
.. ----------------------------------------------------------------------------

=====================
devmono design notes
=====================

Each note gives a failure met while building the first cut, its cause and
its fix.

1 Controller hookup
===================

1.1 Missing controller image passed silently
--------------------------------------------

With the path to ``sar_ctrl.vvp`` unresolved, ngspice printed ``Unable to
open input file`` and ``mismatched XSPICE/co-simulator input counts``, left
every controller output at 0 and still exited 0. The dc bench now treats
either message as a failed run. ngspice also lowers the case of the
``sim_args`` path, so the bench copies the image into its run folder and
names it there.

1.2 XSPICE devices tighten the analog time step
-----------------------------------------------

Any XSPICE device lowers ``trtol`` to 1 for the whole circuit, which gave
about 40% more time points on the analog part of a run. The dc bench sets
``xtrtol=7`` to restore the usual truncation tolerance.

2 Comparator
============

2.1 Decision followed the SR latch's state
------------------------------------------

A +0.5 mV input after a -10 mV decision came out wrong at every common mode.
The NAND inputs loaded the two latch nodes differently depending on the SR
latch's state. Two inverters now buffer each latch node before the NAND
latch.

2.2 Preamplifier tail left on through the window
------------------------------------------------

The first cut drew 776 fJ per decision because the preamplifier tail stayed
on for the whole evaluation window, charging its outputs and the input
pair's channel towards vdd. A series tail cut-off, gated by the buffered
latch nodes, stops the current once the latch has decided (about 230 fJ per
decision at tt).

2.3 First noise sizing
----------------------

A 12 um / 2 um input pair with 20 fF loads and about 10 uA per side gave
372 uV rms at ff_hot against the 350 uV target. The pair became 24 um / 1 um
(same area, higher gm/Id), the tail 2 um long, and the loads 50 fF of
cap_cmim, which gave 243 uV rms.

2.4 Latch fed from the preamplifier by PMOS devices
---------------------------------------------------

A latch triggered by PMOS devices would need the preamplifier outputs near
vdd less the PMOS threshold, which at common mode 0 V drives the input pair
into triode and collapses the gain. The latch has NMOS inputs, which fire at 0.3 to 0.45 V.

2.5 Clock feedthrough beyond the rails
--------------------------------------

In a tt simulation of a prototype, the latch nodes rose about 0.1 V above
vdd and the preamplifier outputs fell about 0.14 V below ground at the clock
edges. No bench measures this yet. Smaller reset switches are the first
remedy to try.

2.6 Transient start with no DC solution
---------------------------------------

In comp_noise at ss_cold the transients at common modes 62.5 to 500 mV
failed gmin and source stepping at t = 0 and fell back to ngspice's
transient operating point four times, and comp_offset did the same in three
of its 30 mismatch samples at tt. At t = 0 the supplies are at 0 V while
the inputs already sit at the common mode, so din, dip, tail, t1 and t2 are
joined only through devices that are off and have no DC solution. The
fallback started din at 0.18 V and dip at 0.10 V. The three comparator
decks now start those five nodes at 0 V with .ic, which is the discharged
state at power-up.

2.7 Held noise point on the SR latch's metastable point
-------------------------------------------------------

With both SR inputs high, the held operating point of the noise run sat on
the SR latch's metastable point (outp and outn both 0.534 V at ss_cold), and
a .nodeset did not hold it off. The bench now holds outp at vdd through
1 milliohm, as it holds the other nodes of that point.

2.8 Systematic offset of the first drawn comparator
---------------------------------------------------

The first drawn comparator had an offset of -0.49 mV at tt and -0.90 mV at
ff_hot with a gain at firing of 2.2, so the wrong side fired at +-0.5 mV and
comp_speed and comp_noise failed on the extracted netlist. With every
coupling capacitor removed from the extracted netlist the offset was 0 and
the gain 10.3. Put back group by group, the largest causes were adjacent
Metal4 lines of din and x1 (and dip and x2), 5.6 fF of latch kickback into
the opposite preamplifier output, then a clkb track beside 16.8 um of din
but 10.7 um of dip, and a fraction of a femtofarad more supply load on one
side of each pair. The core is now mirrored about its centre line, each
partner net is routed at the mirrored place, and the load capacitors sit
below the core. The offset is +0.09 mV at tt and ff_hot, with a gain of
9.1 and 8.9.

2.9 Kit transistor cells in a dense layout
------------------------------------------

At widths of 0.3 and 0.15 um the kit's transistor cell puts its gate pad
0.16 um from the source and drain strips, under the 0.18 um of M1.b, so
those devices get their gate contact drawn by the layout script 0.3 um above
the diffusion. The cells' own vias merged with the script's into stacked
contacts with odd cuts (V1.a, V1.b, M2.b), so the cells are drawn without
vias, and small landing pads were enlarged to the minimum metal areas. The
dummies' Metal1 stopped 0.2 um short of the n-tap strip and floated. LVS
drops shorted dummies, so only the extracted net names showed it.

2.10 Decision check on the extracted cell
-----------------------------------------

comp_speed required outp to be at or above 0 V before the first decision.
On the extracted cell outp sat at -0.2 uV, a valid low, and the check
failed. The bench's marker for a missing value is now -9.

2.11 Input pair pattern that could not be mirrored
--------------------------------------------------

With inp leaving the redrawn cell on its left edge and inn on its right,
the two routes must be mirror images, but the first cut's pattern
D A B B A D over D B A A B D maps each A unit onto an A unit in the mirror.
The pair is now D A B A B D over D B A B A D. Both centroids still lie on
the centre of the pair, and each unit's mirror image is a unit of the other
device, so every partner net (din and dip, x1 and x2, lp and ln) is drawn
once on the right and mirrored with the nets swapped. The redrawn cell's
first cut failed DRC where a p-tap drop sat 0.2 um from the strip's end
(M1.c1), a drop had too little Metal2 (M2.d), and two vss drops stood
0.345 um apart on one track (V2.b, M2.b); each was mended in the script.

2.12 Latch nodes crossing in the same order
-------------------------------------------

The first extraction of the redrawn cell put 0.325 fF more on ln than on
lp, because the two nets crossed the centre line in two channels in the
same order, each time with ln on the busier side. Their order in the NMOS
gate channel is now the reverse of that in the channels above, which left
0.010 fF between them.

2.13 Matched totals with an offset of 0.2 mV
--------------------------------------------

Three changes to the redrawn cell, clk tracks on both sides of lp and ln,
t2 on both outer strips of MH1 and MH2, and the lp, tail and clkb links
moved, brought din and dip within 0.09 fF and cut din's coupling to clkb
from 3.8 to 0.5 fF, yet moved the offset at tt from +0.05 to -0.21 mV
(``signoff sim signoff/devmono.toml comp_offset --corner tt --samples 0``).
The link positions alone swung it by about 0.4 mV, because a coupling to a
node that moves during the decision (clk, tail, the latch nodes) counts as
much as a static imbalance, and the 0.55 mV per fF figure of din and dip
does not predict it. The changes were taken out again, and the kept layout
reads +0.04 to +0.06 mV at every common mode.

2.14 Input ports at two heights
-------------------------------

inp and inn each own one track in each of the two channels beside the
lower pair row, in swapped order, so the first cut labelled them 0.55 um
apart in height, and the arrays' routes could not have been exact mirror
images. Each port is now a Metal4 bar at its edge over all four tracks,
contacted on its own two, and the two bars are mirror images.

3 Sampler
=========

3.1 Longer switch channel leaked more
-------------------------------------

A longer channel was tried against hold leakage, but the kit's off leakage
rises with channel length (1.55 nA/um at 0.13 um and 11.4 nA/um at 0.5 um,
ff, 85 C). The switch is a stack of two minimum-length devices whose middle
node floats in hold. The upper device then sees a negative Vgs, which cuts
the leakage about four times at 1 V.

3.2 Gate discharged before the boost node
-----------------------------------------

In the first discharge order the switch gate fell while the boosted node
stayed high, giving 1.4 to 1.5 V across the boost PMOS and the cascode. The
boost PMOS now stays on through the hold edge, so the gate follows the
boosted node down, and the discharge device is slow.

3.3 Bottom plate dragged below ground at the track edge
-------------------------------------------------------

When tracking began, the bootstrap capacitor's bottom plate and the boost
PMOS gate were pulled 0.15 to 0.18 V below ground, giving up to 1.51 V on
four devices. The internal sample edge is now slowed by an RC, and a chain
of three inverters orders the phases. Short spikes remain at ss_cold and
ff_hot (section 3.5).

3.4 Input step from a low-impedance source
------------------------------------------

A 0 to 1.0 V step from 50 ohm during tracking drove the switch Vgs to
1.744 V at ff_hot, because the gate follows the pin at once while the 7 pF
top plate lags. A 3 kohm series rppd still gave 1.345 V. With 8 kohm the
figure is 1.269 V, and tracking still settles within 0.11 mV because the
time constant is about 70 ns against 3.125 us of tracking.

3.5 Edge spikes on the bootstrap's control devices
--------------------------------------------------

The second attempt reordered the hold edge (the bottom plate of the
bootstrap capacitor is pulled down before the cascode discharges the gate),
slowed the fall of the internal hold signal, widened the bottom-plate
pull-down and added 290 fF on the switch's input node against its charge
injection. This brought stress under 1.32 V at tt (1.2954 V) and ss_cold
(1.1838 V) with a 7 um switch, but not at ff_hot (1.4318 V). At ff_hot vdd
is 1.32 V, so every rail-to-rail device already sits at the limit and any
coupling kick past a rail fails the row.

3.6 Switch leakage after the MSB move
-------------------------------------

With wide switches the dc bench missed its row at ff_hot (1.029 LSB): the
mid-scale pair 509/514 came out as 508/515 (with the second attempt's
switch in its late, wider trials). After the MSB move the moved
side's top plate sits near 0 V while its input stays at 0.5 V, so the off
switch leaks into that plate for the rest of the conversion, and the error
has the sign of the first decision. The sampler bench's full-scale hold did
not show it. A 1.5 um switch pair gave 0.375 LSB at ff_hot but raised the
track-edge stress at tt to 1.3728 V, because the top plate then lags the
boosted gate for longer. A 3 um pair gave 0.375 LSB at ff_hot and 1.2779 V
at tt (1.4042 V at ff_hot), and was kept. The 300 ohm Ron target no longer
sets the switch, because the 8 kohm input resistor dominates the tracking
time constant.

3.7 Third attempt at the ff_hot stress
--------------------------------------

The sampler bench's ff_hot run (full signoff run of 2026-12-24, 3 um
switch) gave 1.4042 V on M12: at the start of tracking the gate drew its
charge from the bootstrap capacitor through M12, whose drain dipped about
70 mV below ground while the hold signal rose about 20 mV above vdd. A
listing of every terminal pair over that run then showed some twenty devices
between 1.33 and 1.39 V, all at the two sample edges: the cascode node rose 66 mV above vdd
as M11 turned off, and the internal logic nodes (hold, track_e, dis) were
kicked 35 to 57 mV past a rail through the overlap capacitance of the next
inverter.

The third attempt widened M12 from 4 to 10 um, slowed the fall of gctl with
a 0.3/0.6 um M7 so that the gate charges over about 1 ns, and put a 4 x 4 um
cap_cmim on casc, hold, track_e and dis. Loads on track_b and track_d as
well delayed hold so far behind the turn-off of M13 and M14 that M8 charged
the floating bottom plate through M6, and the switch's gate rose to 1.52 V
over its source; those two loads were left out. Gating M8 from track_e
instead of the sample edge made M8 fight M7 at the start of tracking and gave
1.43 V; it was not kept. The sampler bench run with the kept cells (730 us,
outside signoff) gave 1.2213 V at tt, 1.1743 V at ss_cold and 1.3514 V at
ff_hot, with THD -82.7, -84.0 and -81.7 dBc and droop 0.017, 0.013 and
0.074 LSB.

The worst pair at ff_hot is now the switch itself at the hold edge (gate
31 mV above vdd over a source at 0 V), followed by the logic inverters
within 20 mV of it. At ff_hot the supply equals the limit, so each device
that switches rail to rail sits at 1.32 V when settled and exceeds it by
whatever its edge couples past a rail. Each load that damps one kick slows
an edge that the phase order depends on, and another kick takes its place.
The row stays on the pending list with this best figure after three
recorded attempts; meeting it needs a control topology in which no node of
the switch swings a full rail at ff_hot, for example logic on a supply held
below vdda.

3.8 Samplers moved onto vref
----------------------------

The three attempts of sections 3.5 to 3.7 left sampler_stress at 1.3514 V
at ff_hot, where vdda equals the limit. The bootstrap charge and the phase
logic now run from vref, which is 1.0 V at every corner, and sample reaches
the samplers through a kit buffer on vref in sar_core. The two PMOS devices
whose terminals can follow the input (M8 and M14) keep their wells on vdda.

In the first attempt on vref the short sampler bench gave 1.2302 V at tt
on the switch's gate, and the n side never conducted after vref arrived.
With vref absent, track_b sat at 0 V and M14 tied the bootstrap capacitor's
bottom plate to a 1 V input, so the capacitor lifted the boost node and M5
raised the gate to 0.95 V. An NMOS (M26) now sits in series with M14. Gated
from the switch's gate in the second attempt, the node between M14 and M26
floated in hold and was kicked to -0.19 V (1.193 V at tt). In the third
attempt M26 is gated from the boost node, which keeps it on through the
hold. The short bench then gave 1.0404 V at tt, 1.163 V at ss_cold and
1.0607 V at ff_hot.

3.9 Sampler layout
------------------

The first layout script assumed a fixed margin in the PMOS cell, so a drop
landed 0.28 um off and shorted a drain to a gate pad, and Magic's
extraction of the flattened GDS then ran for more than 15 minutes without
finishing. Each device's position is now read from its placed box. The
first extracted layout gave 1.1527 V at tt and 1.2098 V at ss_cold,
because track_e was kicked to -0.15 V through 17 fF to the hold track beside
it, every phase track running the length of the cell. The track pitch is now
1.2 um, phases that move the same way are grouped, and the edge-load
capacitors sit beside their logic. With the extracted wiring the 600 fF
bootstrap capacitor gave a boost of 0.86 to 0.88 of vref (13 to 14% of
parasitics), so it was raised to 940 fF, which gives 0.91 to 0.93.

3.10 First conversion with a late vref
--------------------------------------

If vref arrives while sample is high, the empty bootstrap capacitor can only
charge to vref less the input, and with an input near 1.0 V the switch does
not conduct until the first hold, so the first conversion is wrong. Stress
stays within the limit. The controller holds sample low through reset, which
avoids the case, and the track-edge figure leaves out edges taken before
vref is up.

3.11 Planted fault lost behind the extraction
---------------------------------------------

Once sar_sampler was judged on its extracted layout, the planted fault that
gives the bootstrap capacitor a tenth of its side changed only the
schematic, which the benches no longer simulated, so sampler_thd still
passed. The fault now changes the layout script in the same way and rebuilds
both views. Its first run then stopped at tt in the sampler bench's post
script, which raised an error when the switch never conducted after a
sample edge, and a crashed run counts as no catch. A switch that never
conducts is now reported as a track-edge delay beyond the tracking phase,
and the fault fails sampler_thd at every corner (-20.1 dBc at tt).

3.12 Compact sampler drawing
----------------------------

The sampler was redrawn at 58.9 x 45.2 um (2663 um2, from 8997 um2). One
row of devices stands on a channel of 15 Metal3 tracks at a 0.8 um pitch,
the phase logic on the left and the switch pair and bootstrap devices on
the right, under the bootstrap capacitor. The gate net runs on one Metal2
line 11.4 um long and the boost net on Metal3 over it for 4.6 um, because
on Metal2 it would cross the gate line at M4, whose gate and drain are on
the two nets; the coupling between the two boosted nets costs nothing. The
wiring from them to fixed nets fell from 23.6 to 7.6 fF. The first cut
failed DRC on a Metal4 pad under its minimum area (M4.d), 1.17 um between
the boost well and the vdda well (NW.b1, NBL.d), and a notch left by a
resistor tie (M1.b), each mended in the script. The compact cell's THD in
the sampler bench is 3 to 5 dB worse than the first drawing's (about
-77 to -78 dBc against -79 to -82 dBc); the cause was not looked into.

3.13 Gate drained at the track edge in the compact sampler
----------------------------------------------------------

The first compact drawing gave gctl, the gate of the boost PMOS M5, about
4 fF of wiring where the first drawing had given it 16 fF by accident. gctl
then fell about 1 ns earlier at the track edge, M5 joined the gate to the
boost node while casc was still near 0 V and dis still high, and M9 and M10
drained the gate and part of the bootstrap charge to vss at every track
edge. A Metal4 plate under C3 restored the delay, but
it was a timing element that the schematic did not hold, so the schematic
alone would have lost the race. gctl now carries its own edge load C8, a
4 x 4 um cap_cmim to vss like C4 to C7, in the schematic and the layout
(33 fF on gctl with its 8.8 fF of wiring at tt). In the sampler bench M5
still starts to conduct 0.1 to 0.5 ns before dis falls through 0.5 V at
the three corners, but the boost node starts every tracking phase at
1.000 V and the switch's Vgs settles at 0.94 to 0.98 V, so no charge is
lost that a run can see. The schematic with C8 was not simulated on its
own. The heavier gctl costs stress margin: at the hold edge cbot falls
through M12 and takes gctl with it through M6 while the switch's gate falls
more slowly, so M6's gate-drain voltage is now the sampler's worst pair,
1.112, 1.166 and 1.080 V at tt, ss_cold and ff_hot in the sampler bench of
the CI run of 900588f, against 1.061, 1.089 and 1.048 V with the 18.8 fF
of the Metal4 plate, and 1.179 V at the ff_hot_low crossing.

3.14 Boost ratio read across a settling vref
--------------------------------------------

The first boost ratio took the fall of the switch's Vgs between the first
two DC conversions of the sampler bench. They follow the 5 us stretch
with vref held at 0 V, and vref is still 36 mV low when the bootstrap
capacitor is charged for the first of them, so the fall read 8.4 on the
first drawing at ff_hot and went negative on the n side of the compact
drawing at tt and ss_cold. The ratio is now taken from the second DC
conversion and the full-scale hold at the end of the bench, which hold the
opposite inputs long after vref has settled, and each side's two readings
are solved with the boost node's level before tracking, so a slow vref
cannot pass for a load. On the first drawing with its boost well, the
ratio read that way was 25.7 at ss_cold on both sides.

3.15 Boost n-well
-----------------

Magic's IHP technology extracts no well capacitance, and the n-well of M4
and M5 sits on the boost node. The layout script draws that well as one
rectangle, 12.77 um2 with a perimeter of 14.77 um, and writes both figures
beside the GDS (build/layout/sar_sampler_well.spice). The sampler's two
benches hang the kit's n-well to substrate junction (ddnwpsub, the outer
junction of the kit's isolated-box model, with its area, perimeter and
corner terms) on each boost node with those figures, so the well is part
of every sampler run and of the boost ratio. It gives 13.5 fF at zero bias
and 9.2 fF at tt over the boost node's 0.95 to 1.95 V in tracking (8.8 fF
at -40 C, 9.3 fF at 85 C), from an AC run of the junction alone. The
fixed corner term, 5.6 fF at zero bias, is most of it. The converter's
other benches (dc, weights, sndr and the model's runs) simulate the
extracted sampler without the well, which lowers their boost by about
1%.

4 Whole converter
=================

4.1 dc run time at ss_cold
--------------------------

The dc transient at ss_cold took 10 min 1.5 s run alone
(``python3 -m benches.dc --corner ss_cold``, 2026-12-25), over the
10 minutes set for it. On a 30 us cut of the ss_cold deck, raising the
largest step from 20 to 50 ns or vntol to 10 uV saved nothing, ngspice's KLU
solver was many times slower, and reltol 2e-4 saved 18% and 1e-3 half. With
reltol 2e-4 in the whole run, ngspice stopped with 'timestep too small' at
tt (106 us) and ss_cold (35 us), so the deck keeps the header's 1e-4. In
the CI run of a clean clone of cb70d47 (2026-12-25) the same deck took
7 min 6 s at ss_cold inside signoff (ngspice analysis time 424 s), so the
time follows the machine's load. The run time is not a row of the
specification. It is recorded in the README with each CI run, and the
bench's own time-out is 40 minutes (4.2).

4.2 CI too slow for a two-core machine
---------------------------------------

Pinned to two cores on a quiet machine, CI on a clean clone of 40b3051 took
3759 s of wall time and 116 minutes of CPU, and dc took 16.6 of its 20
minutes at tt; with other jobs on the machine dc did not finish at any
corner. The three configurations ran side by side, each signoff counted dc
and sndr as one run while each started up to four ngspice runs of its own
(the transistor run beside the model's block runs), so about thirteen runs
shared the cores. Now the configurations run one after another with one
signoff worker per core that CI may use, every command bench starts its
simulations one at a time, and the CPU that bought nothing was cut: the
comparator offset search stops after a fixed count of bisection steps at a
20 uV resolution, the preamplifier gain that the offset deck took for an
unused model parameter is gone (6.4), the sampler's distortion record is 19
conversions and 9 sine cycles in place of 64 and 31 (the shortest coherent
record whose one-sided spectrum holds the fundamental and harmonics 2 to 9
in bins of their own: 18 bins are needed, and 19 samples give 18 besides
DC), the DNL ramp gives 32
conversions a code in place of 64, and the driver fault is aimed at a short
row of its own (core_weight_error) in place of sndr's model fit. In the CI
run of c333867 pinned to two cores CI took 2425 s and 76.4 minutes of CPU,
and dc took at most 589 s (ff_hot) of its 40 minutes; the run time of each
bench is in the README. A second such run, of 812ad05 after a restart of
the machine, took 3254 s and 103.0 minutes of CPU with most runs 30 to 50%
longer (dc at most 826 s, sndr at most 226 s of its 10 minutes), so the
margin to 60 minutes of wall time is about 10% on such a machine.

4.3 Over-range judged by the code
---------------------------------

dc fitted its line through every code, so a run with inputs beyond the range
gave codes 0 and 1023, right for those inputs, and a code error of 7 LSB.
Excusing an input by its own code would instead hide a lost range: with a
top-plate parasitic of 12% the end inputs would clip and drop out of the fit.
dc now decides from the input (measure/codes.py): every input within
+-0.926 V, the range that the top plates' 8% budget keeps, is fitted and
scored; an input beyond +-0.95 V must give 0 or 1023 and is followed by a
scored conversion; a case file with an input between the two is refused.
Run outside CI at tt with -1.05 V and +1.05 V among the sixteen inputs
(``python3 -m benches.dc --corner tt --cases tests/cases/dc_over_range.txt``,
2026-12-25), both gave their rail code, the conversions after them lay
0.219 LSB from the line at most, and the code error was 0.418 LSB.

4.4 Timestep too small with both cells redrawn
----------------------------------------------

With the redrawn comparator and sampler together, the sixteen-input run at
ss_cold stopped at 155.33 us with 'timestep too small'
(``python3 -m benches.dc --corner ss_cold``, 2026-12-25). The comparator
was resolving 0.2 mV at a common mode of 13 mV, with its latch nodes half
way through regeneration. The same run passed with either cell alone
redrawn (code error 0.568 and 0.580 LSB), and stopped at the same instant
with gmin raised to 1e-11, so no single node of either cell was found to
cause it. With the largest time step cut from 20 to 10 ns the run passed
(code error 0.410 LSB, ngspice analysis time 559 s against about 500 s), so
dc now runs with 10 ns.

5 Bottom-plate driver
=====================

5.1 Settling taken at the first crossing
----------------------------------------

The driver bench printed a settling time of 2.5 ns at tt for the MSB group,
too short for an MSB group time constant of about 2 ns. The top plate
undershoots by about 75 mV, because its fall kicks the other bottom plates
below vref through their groups and their small drivers pull them back. The
measure looked only for the last fall through the upper edge of the 0.5 LSB
band, which the undershoot passes early. The bench now takes the last
crossing of either edge of the band around the value 1 us later, which gives
20.6 ns at tt and 27.4 ns at ss_cold (``signoff sim signoff/devmono.toml
driver``, 2026-12-25), against the 150 ns that the row driver_settle allows.

6 Model
=======

6.1 Droop read across a comparator reset
----------------------------------------

The first cut of the model's steps run took the hold droop from the plates
between the last decision and the end of cycle 15. It gave -29 and
-20 uV/us at tt, but that stretch holds the tenth decision and the
comparator's reset, so the figure was mostly the kickback that the reset
leaves on each input. A second cut then read an idle hold after the last
conversion and found the plates back at the input, because the bench's
driver inputs fell at the end of the conversion and the bottom plates
returned to vref. The last conversion now keeps its plates down through
7 us of idle hold with nothing switching, which gives -15.2 and
-14.1 uV/us at tt (0.004 LSB differential over the hold).

6.2 Sampler distortion in quadrature
------------------------------------

The sampler's held third harmonic is mostly in quadrature with the
fundamental (55 uV against 27 uV in phase at tt, 85 uV against 29 uV at
ss_cold), because it comes from tracking through a switch resistance that
moves with the input. The model's static term hd3 vd^3 took only the
in-phase part at first, so the model distorted 7 to 10 dB less than the
transistors. hd3 now takes the harmonic's whole magnitude with the sign of
its in-phase part, so the model's third harmonic matches the short sine
run's level (-82.2 dBc at tt, -79.2 dBc at ss_cold).

6.3 Model sampling at the clock edge
------------------------------------

The transistors' held plates trail the input, because the source and the
input rppd charge the array through the switch, while the model took the
input at the clock edge; near Nyquist its codes then differed from the
transistors' on the same sine by up to 11 LSB, though the SNDR was alike.
The model's sampler run now measures the aperture delay, the phase of the
held fundamental against the source's own sine read at the same edges, and
the model's run harness gives each conversion the input as it was that long
before the sampling instant (76.6 ns at tt, ``python3 -m benches.sndr
--corner tt``, 2026-12-25). Its first version took the delay only from the
second conversion on, because the harness counts time from the first
sampling edge and had none yet when the first input was set; the model test
on a sine near Nyquist found it, and the first conversion now starts one
delay before time zero.

6.4 Comparator gain fitted and never used
-----------------------------------------

The model's parameter file carried the preamplifier gain at each common
mode, which the offset deck measured with two more transient runs a common
mode, and the model read it and never used it, since both noise figures are
already input-referred by the noise bench. The parameter and its runs are
removed; the noise bench's own gain still refers the latch noise.

6.5 Nyquist bin counted twice
-----------------------------

measure/spectrum.py doubled every bin of the one-sided spectrum, the Nyquist
bin of an even record too, which holds one bin of the two-sided spectrum, so
noise or a spur there counted twice. It now counts once; a test puts power
at Nyquist and one bin below it and reads the same.

7 Controller
============

7.1 Controller power over its budget
------------------------------------

The first routed controller, with the flow's stock settings, drew more than
the 5.0 uW that the power budget gives it, and the clock tree took about a
sixth of it; that run was not kept, so its figure is not given. The tree now
uses the kit's smallest buffer (CTS_BUF_LIST = sg13g2_buf_1) and synthesis
maps for area (ABC_AREA = 1), which costs no slack at 1.6 MHz. The
controller then drew 4.82 uW (``make flow``, 2026-12-25), with activity from
a gate-level run of 64 conversions. No constraint was removed and the clock
was not relaxed.

7.2 Clock power counted twice by the report
-------------------------------------------

The routed report charges an idle flip-flop far more than its transistors
draw. The kit's Liberty gives each flip-flop's clock pin an unconditional
internal-power group beside the conditional ones, and OpenSTA adds both. On
one sg13g2_dfrbpq_1 clocked at 1.6 MHz at tt, OpenSTA with the kit's
Liberty gave 102.6 nW with D high and 85.5 nW with D low, the same with the
unconditional groups left out of a copy of the Liberty 51.9 and 34.8 nW, and
the kit's flip-flop netlist in ngspice 32.3 and 32.1 nW (``make
dff-power``, 2026-12-25). The locked row power_logic keeps the report as it
stands (4.8205 uW); the flow bench prints beside it the same design and
activity with the 14 unconditional clock-pin groups left out,
power_conditional_uw, 2.98 uW (``python3 -m benches.flow``, 2026-12-25). The
data pins' unconditional groups are still counted in both.
