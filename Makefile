# Horvan build and benches

CORNER ?= tt
VIN ?= 0.6
BIT ?= 8

corner_tt = tt
corner_ss = slow
corner_ff = fast
signoff_corner = $(or $(corner_$(CORNER)),$(error CORNER must be tt, ss or ff))

.PHONY: all rtl conv mct-tran mct-tran-gap2 inl test clean

all: rtl

rtl:
	$(MAKE) -C rtl

conv: rtl
	signoff sim signoff/horvan.toml conv --corner $(signoff_corner) --at vin=$(VIN)

mct-tran: rtl
	signoff sim signoff/horvan.toml mct_tran --corner tt --at bit=$(BIT)

mct-tran-gap2: rtl
	signoff sim signoff/horvan.toml mct_tran --corner tt --at bit=$(BIT) -D mct_deck=mct_tran_gap2 --out build/signoff/horvan.gap2

inl:
	python3 scripts/inl.py $(or $(CODES),$(error CODES must name a file of test codes))

test: rtl
	python3 -m unittest discover -s tests -p 'test_*.py'; unit=$$?; \
	signoff run signoff/horvan.toml; converter=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	test $$unit -eq 0 -a $$converter -eq 0

clean:
	rm -rf build spec
