# stl_routetest on the Stilra platform; run from the project's Makefile (make routetest)
export DESIGN_NAME = stl_routetest
export DESIGN_NICKNAME = stl_routetest
export PLATFORM = stilra
export PLATFORM_DIR = $(STILRA_ROOT)/build/platform

# Enter as the netlist written by block/routetest/synth.ys
export SYNTH_NETLIST_FILES = $(STILRA_ROOT)/build/routetest/stl_routetest.v
export SDC_FILE = $(STILRA_ROOT)/block/routetest/constraint.sdc

# Floorplan; the core is tall enough for the TopMetal2 strap pitch
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# Keep every instance; no clock tree, no buffers, no repair
export PRE_FLOORPLAN_TCL = $(STILRA_ROOT)/block/routetest/dont_touch.tcl
export PRE_RESIZE_TCL = $(STILRA_ROOT)/block/routetest/skip_repair.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(STILRA_ROOT)/block/routetest/skip_repair.tcl
export PRE_CTS_TCL = $(STILRA_ROOT)/block/routetest/skip_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(STILRA_ROOT)/block/routetest/skip_repair.tcl
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export REMOVE_ABC_BUFFERS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export SKIP_ANTENNA_REPAIR = 1
export PLACE_DENSITY = 0.45

# Fix the seed
export OR_SEED = 1
