PYTHON ?= python3
VENV := .venv
RUN := $(VENV)/bin/python
CELLS := pair_n nmos_sample pmos_sample mirror_n mirror_p cross_n cross_p pair_n2 pair_p n_min1 p_min3 n_wide5 p_odd n_row64 pair_nmin pair_pbig pair_nodd pair_row64 array_nmin array_p3 array_row64 mirror_nmin mirror_row64 cross_nmin cross_pwide cross_row64 pair_n2min pair_row64two array_two mirror_two
DESCRIPTIONS := designs/library/samples.toml designs/library/sizes.toml
PAIRS := pair_n pair_n2 pair_p pair_nmin pair_pbig pair_nodd pair_row64 pair_n2min pair_row64two
CONFIGS := signoff/library.toml signoff/comparator.toml signoff/comparator_cmax.toml

.PHONY: all views publish check extracted balance cmax plots test clean

all: views

# The project's own dependencies only, read from pyproject.toml. The source tree goes on the path
# through a .pth file and the entry point is written as pip would, so no build backend is fetched.
# The site folder is asked for only once the venv exists.
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(RUN) -m pip install --no-cache-dir --quiet $$($(RUN) -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; print(' '.join(p['dependencies'] + p['optional-dependencies']['test']))")
	site=$$($(RUN) -c "import sysconfig; print(sysconfig.get_paths()['purelib'])") && \
	    test -d "$$site" && echo "$(CURDIR)" > "$$site/arcus_cells.pth"
	printf '#!%s\nimport sys\nfrom arcus_cells.cli import main\nsys.exit(main())\n' "$(CURDIR)/$(RUN)" > $(VENV)/bin/arcus-cells
	chmod +x $(VENV)/bin/arcus-cells
	touch $@

views: $(VENV)/.installed
	$(RUN) -m arcus_cells build $(DESCRIPTIONS)
	$(RUN) designs/comparator/layout.py --out build

# Refresh the committed SPICE and LEF views; sign-off compares them with a fresh build.
publish: views
	mkdir -p views
	cp $(CELLS:%=build/spice/%.spice) $(CELLS:%=build/lef/%.lef) build/lef/comparator.lef views/

check: views
	$(RUN) -m arcus_cells check $(CELLS) comparator

# The comparator's extraction by signoff, which the balance report and the maximum-capacitance netlist read
extracted: views
	signoff extract signoff/comparator.toml comparator

# Magic's extraction through signoff, then the drain wiring of every pair and the comparator's balance report
balance: extracted
	signoff extract signoff/library.toml $(PAIRS)
	$(RUN) -m arcus_cells balance $(PAIRS)
	$(RUN) -m arcus_cells balance-report comparator

# The block's wiring at the kit's maximum capacitance (Magic style ngspice(hrhc)), for signoff/comparator_cmax.toml
cmax: extracted
	$(RUN) designs/comparator/extract_cmax.py

# The datasheet's plots, from extracted runs of studies/datasheet/ and the seed sets' offsets; matplotlib is
# installed into the venv for them only, and CI does not draw them.
plots: views
	$(RUN) -m pip install --no-cache-dir --quiet $$($(RUN) -c "import tomllib; print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['optional-dependencies']['plots']))")
	$(RUN) doc/plots/plots.py

test: views
	$(RUN) -m pytest -q
	$(RUN) -m arcus_cells check $(CELLS) comparator
	$(MAKE) --no-print-directory balance cmax
	for config in $(CONFIGS); do PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
