# gust build and test

PYTHON := build/venv/bin/python
JOBS ?= $(shell nproc)

.PHONY: setup run test refine clean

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

test: setup
	$(PYTHON) -m pytest

refine: setup
	$(PYTHON) -m gust refine --corners ci,inversion --jobs $(JOBS)

clean:
	rm -rf build
