# Horvan build and benches

CORNER ?= tt
VIN ?= 0.6
BIT ?= 8

corner_tt = tt
corner_ss = slow
corner_ff = fast
signoff_corner = $(corner_$(CORNER))

# arguments are checked when make reads this file, so that a wrong one stops
# before anything is built or simulated
in_range = $(shell awk -v value='$(1)' 'BEGIN { exit !(value ~ /^[0-9]*\.?[0-9]+$$/ && value >= $(2) && value <= $(3)) }' && echo yes)
ifneq ($(filter conv,$(MAKECMDGOALS)),)
  ifeq ($(signoff_corner),)
    $(error CORNER must be tt, ss or ff, not '$(CORNER)')
  endif
  ifneq ($(call in_range,$(VIN),0.3,0.9),yes)
    $(error VIN must lie in 0.3 to 0.9 V (VINP, with VINN at 1.2 V - VIN), not '$(VIN)')
  endif
endif
ifneq ($(filter mct mct-tran mct-tran-gap2,$(MAKECMDGOALS)),)
  ifneq ($(call in_range,$(BIT),0,9),yes)
    $(error BIT must be a whole number from 0 to 9 (9 the offset), not '$(BIT)')
  endif
  ifneq ($(shell echo '$(BIT)' | grep -x '[0-9]'),$(BIT))
    $(error BIT must be a whole number from 0 to 9 (9 the offset), not '$(BIT)')
  endif
endif

.PHONY: all rtl gds layout pex conv mct-tran mct-tran-gap2 crossings mismatch comparator-noise-check inl test clean

all: rtl

rtl:
	$(MAKE) -C rtl

conv: rtl gds
	signoff sim signoff/horvan.toml conv --corner $(signoff_corner) --at vin=$(VIN)

mct-tran: rtl gds
	signoff sim signoff/horvan.toml mct_tran --corner tt --at bit=$(BIT)

mct-tran-gap2: rtl gds
	signoff sim signoff/horvan.toml mct_tran --corner tt --at bit=$(BIT) -D mct_deck=mct_tran_gap2 --out build/signoff/horvan.gap2

# capacitor array: draw, check, extract
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

gds:
	klayout -zz -r layout/cdac_array.py

layout: gds
	signoff run signoff/cdac_array.toml --only drc,lvs

pex: gds
	signoff extract signoff/cdac_array.toml cdac_array

doc/cdac_array.png: layout/cdac_array.py
	PNG=$@ klayout -zz -r layout/cdac_array.py

# outside CI: the crossings beyond the sign-off corners, and dc8 on five
# mismatch samples at slow and at fast; the datasheet records both
crossings: rtl gds
	signoff sim crossings/horvan_crossings.toml conv --at vin=0.31,0.6,0.89 --out build/crossings/conv
	signoff sim crossings/horvan_crossings.toml comparator ota ota_wakeup --out build/crossings/blocks
	signoff sim crossings/horvan_crossings.toml powerdown --corner fast_hot_low --out build/crossings/powerdown

mismatch: rtl gds
	signoff sim signoff/horvan.toml dc8 --corner slow,fast --samples 5 --out build/mismatch

# outside CI: the comparator's noise estimate against 1400 seeded transient decisions at slow
comparator-noise-check:
	signoff sim checks/comparator_noise.toml comparator_noise_tran --corner slow --out build/checks/comparator_noise

inl:
	python3 scripts/inl.py $(or $(CODES),$(error CODES must name a file of test codes))

# real-number model: block runs at tt give its parameters (build/model/tt/.../model.params),
# then the model bench; make mct runs one test-mode measurement and the offset on the model,
# with the parameters of the last make model if there are any, or else ideal
MODEL_SOURCES = model/horvan_adc_bench.sv model/horvan_adc.sv model/horvan_adc_model.sv rtl/horvan_ctrl.sv
MODEL_PARAMS ?= $(wildcard build/model/tt/spec/model/tt/model.params)
comma := ,
INSTANCE ?= 0

.PHONY: model mct
model: gds
	signoff sim signoff/horvan.toml model --corner tt --out build/model/tt
	cat build/model/tt/spec/model/tt/model.params

mct:
	mkdir -p build/model/mct
	iverilog -g2012 -o build/model/mct/horvan_adc_bench.vvp $(MODEL_SOURCES)
	@echo "parameters: $(if $(MODEL_PARAMS),$(MODEL_PARAMS),none$(comma) the ideal model)"
	cd build/model/mct && vvp -n horvan_adc_bench.vvp +mct=$(BIT) +instance=$(INSTANCE) \
	  $(if $(MODEL_PARAMS),+params=$(abspath $(MODEL_PARAMS)))

# datasheet plots from the run folders of the last make test (matplotlib and numpy);
# RUN names that run in the plots' stamp
RUN ?= build/signoff/horvan
.PHONY: datasheet
datasheet: doc/cdac_array.png
	python3 scripts/datasheet_plots.py build/signoff/horvan "$(RUN)"

# the logic through the kit's stock OpenROAD flow, into build/flow
.PHONY: flow
flow:
	python3 flow/run.py build/flow

# the array is drawn from its script, because the GDS is never committed; the
# reconstruction's unit tests, the array's sign-off and the converter's each run,
# and any of them failing fails the target
test: rtl gds
	python3 -m unittest discover -s tests -p 'test_*.py'; unit=$$?; \
	signoff run signoff/cdac_array.toml; array=$$?; \
	signoff run signoff/horvan.toml; converter=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	test $$unit -eq 0 -a $$array -eq 0 -a $$converter -eq 0

clean:
	rm -rf build spec
