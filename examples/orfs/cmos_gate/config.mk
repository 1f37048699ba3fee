include $(dir $(DESIGN_CONFIG))../../../lib/etchphase.mk
export DESIGN_NAME   = cmos_gate
export VERILOG_FILES = $(dir $(DESIGN_CONFIG))cmos_gate.v
export DIE_AREA      = 0 0 100.8 98.28
export CORE_AREA     = 20.16 18.9 80.64 79.38
