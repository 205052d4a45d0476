# The ten-cycle checks on copies with a slip planted: four runs of about 4 CPU minutes each, outside CI
.PHONY: loop-slips
loop-slips: setup layout
	$(PYTHON) -m pytest -q -s -p no:cacheprovider --basetemp=build/loop-slips tests/loop_slips.py
