* A kit library whose transistors name a model that no file defines, so that ngspice stops on the
* first deck: whittle table must say so in one line that names the run's log, and write no table.
.lib tt
.param MC_MM_SWITCH=0
.include broken.spice
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.include broken.spice
.endl tt_mm
