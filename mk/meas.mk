.PHONY: meas-test
meas-test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_pllmeas.py
