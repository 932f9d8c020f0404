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
