# fairload build and verification

PYTHON ?= python3
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/fairload.toml
BENCH ?= drive
CORNER ?= tt

.PHONY: test signoff layout layout-plots sim sizing knee crossings pdstress pending

# Unit tests of the sizing and measurement code, after their requirements
test:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

# Whole sign-off run on every configuration
signoff: layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# Drawn core cells into build/gds
layout:
	$(LAYOUT_PYTHON) layout/draw_core.py

# Pictures of the drawn cells for the datasheet
layout-plots: layout
	$(LAYOUT_PYTHON) layout/plot_cells.py output_stage bias_gen --out doc

# One bench at one corner while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Load line and matching networks
sizing:
	$(PYTHON) -m fairload.sizing

# Knee of the M2-M3 stack at ss, 1.7 V.
# Run it with the benches' ngbehavior=hsa, which moves the knee by about 2 %.
knee:
	mkdir -p build/knee
	printf 'set ngbehavior=hsa\n' > build/knee/.spiceinit
	cd build/knee && ngspice -b ../../benches/knee.sp

# Every bench at the crossings of benches/crossings.toml, outside CI.
# The configuration keeps its name, so the limits it includes still match it.
crossings:
	mkdir -p build/crossings
	cat $(CONFIG) benches/crossings.toml > build/crossings/fairload.toml
	signoff run build/crossings/fairload.toml --only spec --out build/crossings/report

# Device voltages with PD high and at release, at 1.9 V and every corner, outside CI
pdstress:
	mkdir -p build/pdstress
	cat $(CONFIG) benches/pdstress.toml > build/pdstress/fairload.toml
	signoff sim build/pdstress/fairload.toml pdstress --out build/pdstress/report $(SIM_FLAGS)

# Figures not met yet
pending:
	@cat signoff/pending
