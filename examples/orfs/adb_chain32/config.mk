include $(dir $(DESIGN_CONFIG))../../../lib/etchphase.mk
export DESIGN_NAME   = adb_chain32
export VERILOG_FILES = $(dir $(DESIGN_CONFIG))adb_chain32.v
export DIE_AREA      = 0 0 120.96 120.96
export CORE_AREA     = 20.16 22.68 100.8 98.28
