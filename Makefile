# Horvan build and benches

CORNER ?= tt
VIN ?= 0.6
BIT ?= 8

corner_tt = tt
corner_ss = slow
corner_ff = fast
signoff_corner = $(or $(corner_$(CORNER)),$(error CORNER must be tt, ss or ff))

.PHONY: all rtl conv mct-tran mct-tran-gap2 test clean

all: rtl

rtl:
	$(MAKE) -C rtl

conv: rtl
	signoff sim signoff/horvan.toml conv --corner $(signoff_corner) --at vin=$(VIN)

mct-tran: rtl
	signoff sim signoff/horvan.toml mct_tran --corner tt --at bit=$(BIT)

mct-tran-gap2: rtl
	signoff sim signoff/horvan.toml mct_tran --corner tt --at bit=$(BIT) -D mct_deck=mct_tran_gap2 --out build/signoff/horvan.gap2

test: rtl
	signoff run signoff/horvan.toml; status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
