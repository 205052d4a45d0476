# Measurement code of the benches and tools: every pytest file in tests/
.PHONY: meas-test
meas-test:
	$(PYTHON) -m pytest -q -p no:cacheprovider $(wildcard tests/test_*.py)
