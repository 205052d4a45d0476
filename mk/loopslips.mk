# The ten-cycle checks on copies with a slip planted: three runs of about 4 CPU minutes, outside CI
.PHONY: loop-slips
loop-slips: setup layout
	$(PYTHON) -m pytest -q -s -p no:cacheprovider --basetemp=build/loop-slips tests/loop_slips.py
