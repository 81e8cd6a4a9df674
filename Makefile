# crane-dither

SIGNOFF ?= signoff
PYTHON ?= python3

# Use the project's Python environment where scripts/setup.sh made one
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
CONFIG := signoff/crane_dither.toml
CORNER ?= tt
PROFILE_DIR := build/signoff/crane_dither.sim.profile/spec/profile/tt
PROFILE_CSV ?= $(PROFILE_DIR)/profile_steps.csv

.PHONY: all test signoff profile profile-plot segment ladder bench-%

all: ctrl

include make/*.mk

# Unit tests of the measurement code
test:
	$(PYTHON) -m unittest discover -s tests -v

# Whole sign-off run
signoff: ctrl layout
	$(SIGNOFF) run $(CONFIG)

# Profile at tt with the controller, and its plot
profile: ctrl layout
	$(SIGNOFF) sim $(CONFIG) profile --corner tt
	$(PYTHON) -m measure.plot_profile $(PROFILE_DIR)/profile_steps.csv build/profile_tt.png

# Committed plot, from the step table of a profile run at tt
profile-plot:
	$(PYTHON) -m measure.plot_profile $(PROFILE_CSV) doc/profile_tt.png

# Head resistance of one R_w segment at the corners that bound the centre frequency
segment: ctrl layout
	$(SIGNOFF) sim $(CONFIG) segment --corner tt
	$(SIGNOFF) sim $(CONFIG) segment --corner ss_hot
	$(SIGNOFF) sim $(CONFIG) segment --corner ff_cold

# Regenerate the threshold ladder netlist
ladder:
	$(PYTHON) scripts/ladder.py

# One bench at one corner, for example make bench-dnl CORNER=ss_cold
bench-%: ctrl layout
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)
