# The test chip (issue 12, docs/chip.md), included by the Makefile.
#   make chip           etchphase chip --pads --seal --out build/chip (chain, reference block, pad ring,
#                       seal ring, filler; GDS, Verilog, CDL)
#   make chip-signoff   the kit's DRC WITH density, the kit's LVS, the pad, seal and fill checks (flow/chip/signoff.py)
#   make chip-faults    the planted faults: two pads swapped (LVS and the pad check must fail), the seal
#                       ring left out (the kit's DRC must fail)
#   make chip-io-lvs    the kit's io cells against the kit's LVS deck, alone and abutting (flow/chip/iolvs.py;
#                       docs/chip.md, LVS): about 2 min
#   make chip-system    the chip's core from the supply ramp (flow/chain/system.py on the chip's extracted
#                       chain32, typ): without pads, with the analog pads on LX/PC, with pads and a real
#                       inductor (docs/test-plan.md); about an hour each on a loaded machine, 3 in parallel
.PHONY: chip chip-signoff chip-faults chip-io-lvs chip-system
CHIP_OUT ?= build/chip

chip: $(ETCH)
	$(ETCH) chip --pads --seal --out $(CHIP_OUT)

chip-signoff: chip
	$(PYTHON_EXE) flow/chip/signoff.py all --dir $(CHIP_OUT) --json $(CHIP_OUT)/signoff.json

chip-faults: chip
	$(PYTHON_EXE) flow/chip/faults.py --dir $(CHIP_OUT) --bin $(ETCH) --kit-drc

chip-io-lvs:
	$(PYTHON_EXE) flow/chip/iolvs.py --out build/chip-iolvs --jobs 3

# L = 1.377 mH: Eq. (2) for 10 MHz on the chain's own load (docs/test-plan.md). The real part: Bourns
# SDR1005-152KL, 1.5 mH, RDC 6.3 ohm max, SRF 2 MHz min -> 4.22 pF across it; its run reports whether
# the ring starts (the recipe does not stop on it: "-").
CHIP_SYS ?= build/chip-system
chip-system: chip
	python3 flow/extract/extract.py --gds-dir $(CHIP_OUT)/chain --cells chain32 --out $(CHIP_OUT)/chain/extract
	python3 flow/chain/system.py --chain $(CHIP_OUT)/chain --L 1.377e-3 --out $(CHIP_SYS)/nopads & p1=$$!; \
	python3 flow/chain/system.py --chain $(CHIP_OUT)/chain --L 1.377e-3 --pads $(CHIP_OUT) --f-mhz 3.0 --steps 150 \
	  --start-us 3 --out $(CHIP_SYS)/pads; r2=$$?; wait $$p1; r1=$$?; exit $$((r1 | r2))
	-python3 flow/chain/system.py --chain $(CHIP_OUT)/chain --L 1.5e-3 --esr 6.3 --l-cp 4.22e-12 --pads $(CHIP_OUT) \
	  --f-mhz 1.4 --steps 150 --start-us 3 --out $(CHIP_SYS)/part
