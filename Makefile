PYTHON ?= .venv/bin/python
CONFIG = signoff/ubslack.toml

liberty_note = liberty: not built yet, ub_dlystage_1 stands on signoff/pending under ubslack:logic, ubslack:liberty and ubslack:arcs
block_note = block: not built yet, pending as block:flow
study_note = study: not built yet, pending as study:sweep

# run a stage and print its wall time, keeping the stage's exit code
timed = start=$$(date +%s); status=0; ( $(1) ) || status=$$?; echo "stage $@: $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all check layout extract liberty block study signoff test
.NOTPARALLEL:

all: layout extract liberty block study signoff

check: test all

layout:
	@$(call timed,$(PYTHON) -m ubslack.layout)

extract:
	@$(call timed,signoff extract $(CONFIG))

liberty:
	@$(call timed,echo "$(liberty_note)")

block:
	@$(call timed,echo "$(block_note)")

study:
	@$(call timed,echo "$(study_note)")

signoff:
	@$(call timed,echo "pending:" && cat signoff/pending && signoff run $(CONFIG))

# pytest exits 5 when it collects no test, which must fail CI as well
test:
	@$(call timed,$(PYTHON) -m pytest -q -s tests || { code=$$?; [ $$code -ne 5 ] || echo "test: pytest collected no test"; exit $$code; })
