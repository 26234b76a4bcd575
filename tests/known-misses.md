# Known misses

These tests show faults in the product code that are not fixed yet. They run
under the tcltest constraint `knownMiss`, which is off, so they do not fail
the suite. `tclsh tests/all.tcl -constraints knownMiss` runs them.

| test | file | miss |
| --- | --- | --- |
| spec-no-source-line | spec.test | A key missing from a spec file is reported one line past the end of the file, because the reader counts the empty string after the last newline as a line. |
| spec-corner-supply-line | spec.test | A top-level supply in the corners spec that is not a number is reported at line 0, because `epcrit::spec::corners` does not keep the line of each top-level key. |
| ledger-claim-race | ledger.test | When two processes take over one stale claim or slot at once, the later one deletes the claim the earlier one has just linked into place and both hold it, because `epcrit::ledger::take` deletes the path without checking that it still holds the stale owner. |
