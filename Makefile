PYTHON ?= .venv/bin/python
CONFIG = signoff/ubslack.toml

FLOW_HOME ?= /opt/orfs/flow
BLOCK_WORK = build/block

# the project's environment is built on first use, and again when the pinned packages change
ifeq ($(PYTHON),.venv/bin/python)
environment = .venv/installed
endif

study_note = study: not built yet, pending as study:sweep

# run a stage and print its wall time, keeping the stage's exit code
timed = start=$$(date +%s); status=0; ( $(1) ) || status=$$?; echo "stage $@: $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all check environment layout extract liberty comparisons block study signoff test
.NOTPARALLEL:

all: layout extract liberty block study signoff

check: test layout extract liberty comparisons block study signoff

environment: $(environment)

.venv/installed: requirements.lock pyproject.toml
	@$(call timed,bash tools/venv.sh)

layout: $(environment)
	@$(call timed,$(PYTHON) -m ubslack.layout)

# only cells with a recipe have a layout to extract
extract:
	@$(call timed,signoff extract $(CONFIG) $(basename $(notdir $(wildcard cells/*.toml))))

liberty: $(environment)
	@$(call timed,$(PYTHON) -m ubslack.characterise)

# these compare built figures with hand calculations and plain decks, so they follow the build
comparisons: $(environment)
	@$(call timed,$(PYTHON) -m pytest -q -s tests/built)

# the previous run is removed first, so that a failing run leaves no routed block behind
block: $(environment)
	@$(call timed,rm -rf $(BLOCK_WORK) \
		&& $(PYTHON) -m ubslack.structural netlists/ub_ladder16.spice ub_ladder16 $(BLOCK_WORK)/src/ub_ladder16.v \
		&& $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK))

study:
	@$(call timed,echo "$(study_note)")

signoff:
	@$(call timed,echo "pending:" && cat signoff/pending && signoff run $(CONFIG))

# pytest exits 5 when it collects no test, which must fail CI as well
test: $(environment)
	@$(call timed,$(PYTHON) -m pytest -q -s tests --ignore=tests/built || { code=$$?; [ $$code -ne 5 ] || echo "test: pytest collected no test"; exit $$code; })
