# The test chip (issue 12, docs/chip.md), included by the Makefile.
#   make chip           etchphase chip --pads --seal --out build/chip (chain, reference block, pad ring,
#                       seal ring, filler; GDS, Verilog, CDL)
#   make chip-signoff   the kit's DRC WITH density, the kit's LVS, the pad check (flow/chip/signoff.py)
#   make chip-faults    the planted faults: two pads swapped (LVS and the pad check must fail), the seal
#                       ring left out (the kit's DRC must fail)
#   make chip-io-lvs    the kit's io cells against the kit's LVS deck, alone and abutting (flow/chip/iolvs.py;
#                       docs/chip.md, LVS): about 2 min
.PHONY: chip chip-signoff chip-faults chip-io-lvs
CHIP_OUT ?= build/chip

chip: $(ETCH)
	$(ETCH) chip --pads --seal --out $(CHIP_OUT)

chip-signoff: chip
	$(PYTHON_EXE) flow/chip/signoff.py all --dir $(CHIP_OUT) --json $(CHIP_OUT)/signoff.json

chip-faults: chip
	$(PYTHON_EXE) flow/chip/faults.py --dir $(CHIP_OUT) --bin $(ETCH) --kit-drc

chip-io-lvs:
	$(PYTHON_EXE) flow/chip/iolvs.py --out build/chip-iolvs --jobs 3
