# The Makefile includes this file, and it can be given with -f as well, so
# it must tolerate being read twice.
ifndef TRANSISTOR_SWEEPS_MK
TRANSISTOR_SWEEPS_MK := 1

.PHONY: transistor-sweeps

# A failed point fails the target once the rows of every point are written.
transistor-sweeps: setup netlists layout
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore matplotlib
	python3 sweeps/transistor_sweeps.py

endif
