* ----------------------------------------------------------------------
* header.sp    Kit header of every characterisation run
* ----------------------------------------------------------------------
* sizing/elmsense char fills <kit>, <process>, <temp>, <mismatch> and
* <seed>.  <kit> is $PDK_ROOT/sky130A, or /opt/pdk/sky130A without it.
* Only the FET corner follows the process, as in the sign-off decks.

.param MC_MM_SWITCH=<mismatch>
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include <kit>/libs.tech/combined/continuous/parameters_fet_<process>.spice
.include <kit>/libs.tech/combined/continuous/parameters_res_nom.spice
.include <kit>/libs.tech/combined/continuous/parameters_cap_nom.spice
.include <kit>/libs.tech/combined/continuous/models_global.spice
.include <kit>/libs.tech/combined/continuous/models_fet.spice
.include <kit>/libs.tech/combined/continuous/models_bjt.spice
.include <kit>/libs.tech/combined/continuous/models_diodes.spice
.include <kit>/libs.tech/combined/continuous/models_resistors.spice
.include <kit>/libs.tech/combined/continuous/models_capacitors.spice
.include <kit>/libs.tech/combined/corners/<process>.spice
.include <kit>/libs.tech/combined/corners/<process>/specialized_cells.spice
.include <kit>/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include <kit>/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=<seed>
.temp <temp>
