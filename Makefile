# ----------------------------------------------------------------------------
# Makefile    netlists, layouts, sign-off and tests
# ----------------------------------------------------------------------------

PYTHON   ?= python3
KLAYOUT  ?= klayout
export PDK          = ihp-sg13g2
export KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CASES    := $(shell grep -l '"generator"' tests/cases/*.json)
CELLS    := $(basename $(notdir $(CASES)))
GDS      := $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))
BLOCKS   := furl_ota furl_ota_hold
ALONE    := $(filter-out $(addprefix tests/cases/,$(addsuffix .json,$(BLOCKS))),$(CASES))

.DELETE_ON_ERROR:
.PHONY: all setup netlists cells schematics composition layout primitives plots check check-primitives wide-space ratio tables sizing ota-fault startup-fault wake-check signoff signoff-layout extracted compare test clean

all: netlists composition layout check wide-space ratio signoff signoff-layout compare

# ============================================================================
# Set-up
# ============================================================================

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@for tool in xschem ngspice $(KLAYOUT) magic netgen signoff; do \
	    command -v $$tool >/dev/null || { echo "setup: $$tool not found" >&2; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "setup: ihp-sg13g2 not under PDK_ROOT" >&2; exit 1; }

# ============================================================================
# Views
# ============================================================================

# Fresh netlists go to build/cells, which sign-off holds equal to cells/.
netlists:
	$(PYTHON) -m furl.netlist --out build/cells

cells:
	$(PYTHON) -m furl.netlist --out cells

# OTA, primitive variant and bias schematics from the sizing code's sizes file
schematics:
	$(PYTHON) -m furl.schematic

# Every OTA device inside an instance of a primitive that its generator can draw
composition:
	$(PYTHON) -m furl.checks.composition

layout: $(GDS)

# The primitives' own test cases, without the cells composed of them
primitives: $(patsubst tests/cases/%.json,build/gds/%.gds,$(ALONE))

# The kit's PCell loader writes fixed file names into the temp folder, so every
# KLayout run gets a temp folder of its own to keep concurrent builds apart.
build/gds/%.gds: tests/cases/%.json cells/%.spice furl/layout/*.py furl/kit.py furl/spice.py
	@mkdir -p build/gds build/tmp/$*; rm -f $@
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -zz -r furl/layout/build.py -rd case=$< -rd out=$@

# The OTA cells draw each primitive variant from the case that the schematic
# generator gives it.
build/gds/furl_ota.gds build/gds/furl_ota_hold.gds: furl/schematic.py furl/sizing/sizes.json \
    cells/furl_diffpair.spice tests/cases/furl_diffpair.json

# Pictures of the OTA layouts for their datasheet
plots: build/gds/furl_ota.gds build/gds/furl_ota_hold.gds
	@mkdir -p doc/figures
	for cell in furl_ota furl_ota_hold; do \
	    $(KLAYOUT) -zz -r furl/layout/plot.py -rd gds=build/gds/$$cell.gds -rd out=doc/figures/$$cell.png; \
	done

# Guard rings, dummies and centroids of every drawn cell
check: layout
	$(PYTHON) -m furl.checks.structure --gds build/gds $(CASES)

# The same of the primitives' test cases alone, for a fault that leaves a
# primitive that no composed cell can use
check-primitives: primitives
	$(PYTHON) -m furl.checks.structure --gds build/gds $(ALONE)

# Wide-line metal spacing of every drawn cell (M1.e, M1.f, Mn.e, Mn.f). The
# kit's deck misses two wide lines too close, because each shields the other.
wide-space: layout
	$(PYTHON) -m furl.checks.wide_space --gds build/gds $(CASES)

# Capacitor values of the extracted array, against the charge bench at tt
ratio: build/gds/furl_cap_array.gds
	signoff extract signoff/furl.toml furl_cap_array
	$(PYTHON) -m furl.studies.cap_ratio --bench build/ratio

# gm/ID and leakage tables of the kit's devices, committed with their generators
tables:
	$(PYTHON) -m furl.studies.gmid
	$(PYTHON) -m furl.studies.leakage

# OTA and bias sizes with every budget per corner, and the plain-deck check
sizing:
	@mkdir -p build
	$(PYTHON) -m furl.sizing | tee build/sizing.txt
	$(PYTHON) -m furl.sizing.plain

# A planted fault of the schematics: the tree copied to build/$(1), the patch
# tests/faults/$(2).patch applied, the schematics and netlists made again
define plant
	rm -rf build/$(1) && mkdir -p build/$(1)
	rsync -a --exclude build --exclude .git ./ build/$(1)/
	cd build/$(1) && patch -p1 --quiet < tests/faults/$(2).patch
	cd build/$(1) && $(PYTHON) -m furl.schematic && $(PYTHON) -m furl.netlist --out cells
endef

# The planted cascode fault: every cascode L at 0.13 um, the gain bench run at
# every corner
ota-fault:
	$(call plant,fault,ota_cascode_l_min)
	cd build/fault && signoff sim signoff/furl.toml ota_ac --schematic | tee ../ota_fault.txt

# The planted start-up fault: furl_bias without its injector, woken at every corner
startup-fault:
	$(call plant,startup,startup_removed)
	cd build/startup && signoff sim signoff/furl.toml ota_wake --schematic | tee ../startup_fault.txt

# ota_wake on the schematic at tt, held to its rows (the start-up fault's check)
wake-check:
	$(PYTHON) -m furl.checks.wake

# ============================================================================
# Sign-off and tests
# ============================================================================

signoff:
	signoff run signoff/furl.toml; status=$$?; \
	echo "---- signoff/pending"; grep -vE '^\s*(#|$$)' signoff/pending; exit $$status

# DRC, LVS and extraction of every layout, the OTA cells included
LAYOUTS = -D 'ota_layouts=build/gds/{cell}.gds'

signoff-layout: layout
	signoff run signoff/furl.toml --only drc,lvs,pex $(LAYOUTS) --out build/signoff/furl-layout

# The OTA benches on the extracted OTA cells and their Monte Carlo, outside CI
extracted: layout
	signoff sim signoff/furl.toml ota_ac ota_settle ota_hold_settle ota_wake $(LAYOUTS) \
	    --out build/signoff/furl-extracted
	signoff sim signoff/furl.toml ota_mc --samples 40 $(LAYOUTS) --out build/signoff/furl-mc

# The schematic benches at tt against the sizing code, from the sign-off's runs
compare:
	$(PYTHON) -m furl.sizing.compare

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
