# J_opt study of npn13G2: ngspice decks go to JOPT_RUN_DIR, results to doc/
JOPT_RUN_DIR ?= $(CURDIR)/build/jopt

jopt:
	$(PYTHON) jopt/jopt.py --run-dir $(JOPT_RUN_DIR) --doc doc
