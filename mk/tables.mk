.PHONY: tables
tables: ; $(PYTHON) -m tables.sweep
