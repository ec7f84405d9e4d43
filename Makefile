# fairload build and verification

PYTHON ?= python3
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/fairload.toml
BENCH ?= drive
CORNER ?= tt

.PHONY: test signoff layout layout-plots sim sizing knee crossings pdstress pending p1db burst curves datasheet-tables datasheet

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

# Device voltages with PD high and at release, at 1.9 V and every corner
pdstress:
	signoff sim $(CONFIG) pdstress --out build/pdstress/report $(SIM_FLAGS)

# Model runs at every corner, with the transistor points of the P1dB sweep
MODEL_RUNS := build/model/report
$(MODEL_RUNS)/spec/values.csv: layout/draw_core.py circuits/*.sp benches/model_*.sp benches/model_bench.py fairload/model.py
	$(MAKE) layout
	mkdir -p build/model
	signoff sim $(CONFIG) model --samples 0 --at points=1 --out $(MODEL_RUNS) $(SIM_FLAGS) || { rm -f $@; exit 1; }

# P1dB sweep of the model with transistor points, outside CI
p1db: $(MODEL_RUNS)/spec/values.csv
	$(PYTHON) -m fairload.p1db --config $(CONFIG) --runs $(MODEL_RUNS) \
	  --csv doc/p1db.csv --points doc/p1db_points.csv --png doc/p1db.png

# LE burst spectrum through the model at tt and the worst corner, outside CI
burst: $(MODEL_RUNS)/spec/values.csv
	$(PYTHON) -m fairload.burst --config $(CONFIG) --runs $(MODEL_RUNS) --csv doc/burst.csv --png doc/burst.png

# Characteristics table of the datasheet from the last make signoff
datasheet-tables:
	$(PYTHON) -m fairload.datasheet --config $(CONFIG) --runs build/signoff/fairload --out doc/characteristics.rst

# Every curve and table of the datasheet, after make signoff
datasheet: layout-plots curves p1db burst datasheet-tables

# Figures not met yet
pending:
	@cat signoff/pending

# Draw the datasheet's S-parameter and wake-up curves at every corner, outside CI
curves:
	mkdir -p build/curves
	cat $(CONFIG) benches/curves.toml > build/curves/fairload.toml
	signoff sim build/curves/fairload.toml sparam_curve wakeup_curve pdlevel_curve --samples 0 --out build/curves/report $(SIM_FLAGS)
	$(PYTHON) -m fairload.curves --config build/curves/fairload.toml --runs build/curves/report --out doc --tables build/curves
