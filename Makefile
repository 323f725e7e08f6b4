# gust build and test

PYTHON := build/venv/bin/python
JOBS ?= $(shell nproc)

.PHONY: setup run test refine steps configurations sample clean

# venv with the dependencies of pyproject.toml; gust itself runs from this folder
setup: build/venv/.installed

build/venv/.installed: pyproject.toml
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check \
		$$(python3 tools/dependencies.py pyproject.toml)
	touch $@

run: setup
	$(PYTHON) -m gust run --corners ci --jobs $(JOBS)
	$(PYTHON) -m gust characterise --corners inversion --jobs $(JOBS)
	$(PYTHON) -m gust drive --corners inversion --jobs $(JOBS)
	$(PYTHON) -m gust temperature --corners ci --jobs $(JOBS)
	$(PYTHON) -m gust paths --corners ci,inversion --jobs $(JOBS)
	$(PYTHON) -m gust report --corners ci,inversion
	$(PYTHON) -m gust map --corners ci,inversion

test: setup
	$(PYTHON) -m pytest

refine: setup
	$(PYTHON) -m gust refine --corners ci,inversion --jobs $(JOBS)

# edge step rule against the fixed step, at each cell's slowest corner
steps: setup
	$(PYTHON) -m gust steps --corners ci,inversion --jobs $(JOBS)

# wire study configurations of the ci set, from the drive table and layers of the last make run
configurations: setup
	$(PYTHON) -m gust configurations --corners ci

# committed sample library, a copy of the typ library of the last make run
sample: build/liberty/gust_typ_1p20V_25C.lib
	cp $< liberty/gust_typ_1p20V_25C.lib

clean:
	rm -rf build
