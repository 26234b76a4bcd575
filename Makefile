# Two entry points: `make campaign` runs every built stage, `make test` the tests.
# Both install what they need first.

JOBS ?= $(shell nproc)

.PHONY: campaign release magic qcrit extract sigma liberty test setup

campaign: setup
	bin/epcrit campaign --jobs $(JOBS)

# The release configuration: the campaign at every corner with every sigma and Monte
# Carlo, then signoff over the release files, which add their rows to CI's
release: setup
	bin/epcrit campaign --scope release --montecarlo all --jobs $(JOBS)
	signoff run signoff/epcrit-release.toml
	signoff run signoff/epcrit-extracted-release.toml
	signoff run signoff/epcrit-timing-release.toml

magic: setup
	bin/epcrit magic --jobs $(JOBS)

qcrit: setup
	bin/epcrit qcrit --jobs $(JOBS)

extract: setup
	bin/epcrit extract --jobs $(JOBS)

sigma: setup
	bin/epcrit sigma --jobs $(JOBS)

liberty: setup
	bin/epcrit liberty --jobs $(JOBS)

test: setup
	tclsh tests/all.tcl

# Debian's tcl, tcllib with its compiled sha256, flock and gnuplot for the Pelgrom plot;
# ngspice 45, Magic, netgen and signoff are tools of the machine and are only checked
setup:
	@for tool in ngspice magic netgen; do command -v $$tool >/dev/null || { echo "$$tool is not on PATH" >&2; exit 1; }; done
	@if ! command -v flock >/dev/null || ! command -v gnuplot >/dev/null || ! echo 'package require cmdline; package require tcltest 2; package require sha256; exit [expr {!$$::sha2::accel(critcl)}]' | tclsh >/dev/null 2>&1; then \
		apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y tcl tcllib tcllib-critcl util-linux gnuplot-nox; \
	fi
