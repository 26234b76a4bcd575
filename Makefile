# Two entry points: `make campaign` runs every built stage, `make test` the tests.
# Both install what they need first.

JOBS ?= $(shell nproc)

.PHONY: campaign release qcrit extract sigma test setup

campaign: setup
	bin/epcrit campaign --jobs $(JOBS)

# The release configuration: the campaign with the Monte Carlo of every pair, then
# signoff over signoff/epcrit-release.toml, which adds their rows to CI's
release: setup
	bin/epcrit campaign --montecarlo all --jobs $(JOBS)
	signoff run signoff/epcrit-release.toml

qcrit: setup
	bin/epcrit qcrit --jobs $(JOBS)

extract: setup
	bin/epcrit extract --jobs $(JOBS)

sigma: setup
	bin/epcrit sigma --jobs $(JOBS)

test: setup
	tclsh tests/all.tcl

# Debian's tcl, tcllib with its compiled sha256, flock and gnuplot for the Pelgrom plot;
# ngspice 45 and signoff are tools of the machine and are only checked
setup:
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH" >&2; exit 1; }
	@if ! command -v flock >/dev/null || ! command -v gnuplot >/dev/null || ! echo 'package require cmdline; package require tcltest 2; package require sha256; exit [expr {!$$::sha2::accel(critcl)}]' | tclsh >/dev/null 2>&1; then \
		apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y tcl tcllib tcllib-critcl util-linux gnuplot-nox; \
	fi
