# etchphase_sg13g2 in OpenROAD-flow-scripts (ihp-sg13g2 platform). A design's config.mk:
#
#   include /path/to/etchphase/lib/etchphase.mk
#   export DESIGN_NAME   = my_design
#   export VERILOG_FILES = $(dir $(DESIGN_CONFIG))my_design.v
#   export DIE_AREA      = 0 0 120 120
#   export CORE_AREA     = 20 20 100 100
#
# (SDC_FILE defaults to constraint.sdc beside the config.) Works from lib/ of the source tree
# (GDS from build/views/etchphase_sg13g2/, made by `make views`) and from the views folder itself.
# What each setting does and why: docs/orfs.md.
ETCHPHASE_LIB := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ETCHPHASE_GDS ?= $(firstword $(wildcard $(ETCHPHASE_LIB)/gds/etchphase_sg13g2.gds \
                   $(ETCHPHASE_LIB)/../build/views/etchphase_sg13g2/gds/etchphase_sg13g2.gds))
ifeq ($(ETCHPHASE_GDS),)
  $(error etchphase.mk: no etchphase_sg13g2.gds beside $(ETCHPHASE_LIB) or in build/views (run make views))
endif

export PLATFORM ?= ihp-sg13g2
# OpenMP threads that spin while they wait made global placement 100x slower on a shared, loaded
# machine (42-93 s instead of 0.5-1.2 s for adb_chain32 with NUM_CORES=8): let them sleep
export OMP_WAIT_POLICY ?= PASSIVE
export SDC_FILE ?= $(dir $(DESIGN_CONFIG))constraint.sdc

# views: every cell's LEF (SITE AdbSite), GDS, CDL; Liberty per corner (the platform reads the
# ADDITIONAL_*_LIBS, not ADDITIONAL_LIBS)
ETCHPHASE_LEF               ?= $(ETCHPHASE_LIB)/lef/etchphase_sg13g2.lef
export ADDITIONAL_LEFS      += $(ETCHPHASE_LEF)
export ADDITIONAL_GDS       += $(ETCHPHASE_GDS)
export ADDITIONAL_TYP_LIBS  += $(ETCHPHASE_LIB)/liberty/etchphase_cmos_typ_1p20V_25C.lib \
                               $(ETCHPHASE_LIB)/liberty/etchphase_adiabatic_typ_1p20V_25C.lib \
                               $(ETCHPHASE_LIB)/liberty/etchphase_pcg_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(ETCHPHASE_LIB)/liberty/etchphase_cmos_slow_1p08V_125C.lib \
                               $(ETCHPHASE_LIB)/liberty/etchphase_adiabatic_slow_1p08V_125C.lib \
                               $(ETCHPHASE_LIB)/liberty/etchphase_pcg_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(ETCHPHASE_LIB)/liberty/etchphase_cmos_fast_1p32V_m40C.lib \
                               $(ETCHPHASE_LIB)/liberty/etchphase_adiabatic_fast_1p32V_m40C.lib \
                               $(ETCHPHASE_LIB)/liberty/etchphase_pcg_fast_1p32V_m40C.lib
export ETCHPHASE_CDL         = $(ETCHPHASE_LIB)/cdl/etchphase_sg13g2.cdl
export CDL_FILE              = $(PLATFORM_DIR)/cdl/sg13g2_stdcell.cdl $(ETCHPHASE_CDL)
export ETCHPHASE_VERILOG     = $(ETCHPHASE_LIB)/verilog/etchphase_cmos.v $(ETCHPHASE_LIB)/verilog/etchphase_adiabatic.v \
                               $(ETCHPHASE_LIB)/verilog/etchphase_pcg.v

# double-height rows beside the kit's CoreSite rows; improve_placement (DPO) stops with "bad
# optional access" on the double-height cells
export ADDITIONAL_SITES = AdbSite
export ENABLE_DPO = 0

# fillers: the kit's in CoreSite rows, ours in the adiabatic band (the kit's decap_4 beside and2_1
# gave M1.b in a routed gcd: kit-notes; fill with fill cells)
export FILL_CELLS = sg13g2_fill_2 sg13g2_fill_1 adb_fill_4 adb_fill_2 adb_fill_1

# the phases (ETCHPHASE_PHASES: the phase nets in phase order, pc0 on track 0 ...), the band and taps
export ETCHPHASE_PHASES    ?= pc0 pc1 pc2 pc3
export ETCHPHASE_ADB_ROWS  ?= auto
export ETCHPHASE_ADB_UTIL  ?= 0.5
export ETCHPHASE_TAP_PITCH ?= 30.0
export PRE_FLOORPLAN_TCL    = $(ETCHPHASE_LIB)/orfs/floorplan.tcl
export TAPCELL_TCL          = $(ETCHPHASE_LIB)/orfs/tapcell.tcl
export PRE_PDN_TCL          = $(ETCHPHASE_LIB)/orfs/pdn_pre.tcl
export POST_PDN_TCL         = $(ETCHPHASE_LIB)/orfs/pdn_post.tcl
export PRE_GLOBAL_ROUTE_TCL = $(ETCHPHASE_LIB)/orfs/phases.tcl
