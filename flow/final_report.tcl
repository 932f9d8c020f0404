# ----------------------------------------------------------------------------
# final_report.tcl: end of the final stage, before its pictures
# ----------------------------------------------------------------------------
# The stage's database, netlist and parasitics are written by now. The
# pictures that follow would start the GUI's render pool on every core.
exit
