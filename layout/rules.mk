# the project's own checks of LU.b and of the space beside wide lines, on every drawn cell

RULE_CELLS := lovar_ea lovar_pass
RULE_SCRIPTS := lu_b wide_metal

.PHONY: rules test-rules

# a missing layout, a check that stops or a log without its count fails
rules:
	@mkdir -p build/rules
	@status=0; \
	for cell in $(RULE_CELLS); do \
	  for rule in $(RULE_SCRIPTS); do \
	    gds=build/layout/$$cell.gds; log=build/rules/$$cell.$$rule.log; \
	    if [ ! -f $$gds ]; then echo "$$cell $$rule: no $$gds"; status=1; continue; fi; \
	    if ! klayout -b -r layout/rules/$$rule.lydrc -rd input=$$gds -rd report=build/rules/$$cell.$$rule.lyrdb > $$log 2>&1; then \
	      echo "$$cell $$rule: the check stopped, see $$log"; status=1; continue; fi; \
	    count=$$(sed -n 's/^violations = \([0-9][0-9]*\)$$/\1/p' $$log); \
	    if [ -z "$$count" ]; then echo "$$cell $$rule: no count in $$log"; status=1; \
	    elif [ $$count -ne 0 ]; then echo "$$cell $$rule: $$count violations, see build/rules/$$cell.$$rule.lyrdb"; status=1; \
	    else echo "$$cell $$rule: clean"; fi; \
	  done; \
	done; \
	exit $$status

test-rules:
	@mkdir -p build/tests
	@status=0; tclsh tests/rules.test > build/tests/rules.log 2>&1 || status=1; \
	cat build/tests/rules.log; \
	grep -Eq '^rules\.test:[[:space:]]+Total[[:space:]]+[0-9]+[[:space:]]+Passed[[:space:]]+[0-9]+[[:space:]]+Skipped[[:space:]]+0[[:space:]]+Failed[[:space:]]+0$$' build/tests/rules.log || status=1; \
	exit $$status
