# Kipin's make targets. Keep this file small; other targets may be added below.

PY ?= .venv/bin/python
BUILD ?= $(or $(KIPIN_BUILD),build)

# ---- libs (the specification, section 6.1): merge the Liberty fragments under
# $(BUILD)/liberty/fragments/<library>/<corner>/ into $(BUILD)/liberty/<library>__<corner>.lib,
# one library per kit library and corner. Fails when there is no fragment to merge.
.PHONY: libs
libs:
	$(PY) -m kipin.liberty.merge $(BUILD)
