# Dither controller build

CTRL_MAKEFILE := $(lastword $(MAKEFILE_LIST))
CTRL_ROOT := $(abspath $(dir $(CTRL_MAKEFILE))/..)
CTRL_BUILD := $(CTRL_ROOT)/build/ctrl

IVERILOG ?= iverilog
IVERILOG_FLAGS ?= -g2012 -Wall -Wno-timescale
VVP ?= vvp
NGSPICE ?= ngspice
PDK_ROOT ?= /opt/pdk

CTRL_RTL := $(CTRL_ROOT)/rtl/ctrl_cosim.sv $(CTRL_ROOT)/rtl/ctrl.sv
CTRL_STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CTRL_MOSLIB := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
CTRL_OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

.PHONY: ctrl ctrl-check ctrl-cosim

# Write the d_cosim model of the compiled controller
# ngspice expands no environment variable inside a .model string and lowercases it, so the .vvp is
# copied to a lowercase folder named by its own checksum, which stays right for any checkout path
# and for several checkouts on one machine. cells/ctrl.sp includes the model line.
CTRL_SHARED ?= /tmp/crane_dither_ctrl

ctrl: $(CTRL_BUILD)/ctrl_cosim.vvp
	sum=$$(sha1sum $(CTRL_BUILD)/ctrl_cosim.vvp | cut -c1-16); \
	dir=$(CTRL_SHARED)/$$sum; \
	mkdir -p $$dir && cp $(CTRL_BUILD)/ctrl_cosim.vvp $$dir/ctrl_cosim.vvp && \
	printf '%s\n' '* Dither controller cosimulation model, written by make ctrl' \
	    '.model ctrl_vvp d_cosim simulation="ivlng" delay=100p' \
	    "+ sim_args=[\"$$dir/ctrl_cosim.vvp\"]" > $(CTRL_BUILD)/ctrl_model.sp

# Compile the cosimulation top for ivlng
# ctrl_cosim.sv goes first so that its timescale also covers ctrl.sv.
$(CTRL_BUILD)/ctrl_cosim.vvp: $(CTRL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s ctrl_cosim -o $@ $(CTRL_RTL)

ctrl-check:
	IVERILOG=$(IVERILOG) VVP=$(VVP) bash $(CTRL_ROOT)/scripts/ctrl_check.sh

# Wrap the bench for a run by hand at the typical corner
# The models and cells go right after the title line of the bench.
$(CTRL_BUILD)/ctrl_cosim_run.sp: $(CTRL_ROOT)/benches/ctrl_cosim.sp $(CTRL_MAKEFILE)
	@mkdir -p $(@D)
	{ head -n 1 $<; \
	  printf '%s\n' '.param vdd=1.2' '.temp 27' \
	      '.lib $(CTRL_MOSLIB) mos_tt' \
	      '.include $(CTRL_STDCELLS)' \
	      '.include $(CTRL_ROOT)/cells/ctrl.sp' \
	      '.option num_threads=1'; \
	  tail -n +2 $<; } > $@

# Load the compiled device models of the kit
$(CTRL_BUILD)/.spiceinit: $(CTRL_MAKEFILE)
	@mkdir -p $(@D)
	printf '%s\n' 'osdi $(CTRL_OSDI)/psp103.osdi' \
	    'osdi $(CTRL_OSDI)/psp103_nqs.osdi' > $@

# Run it and fail on the warnings that d_cosim gives for a missing .vvp
ctrl-cosim: ctrl $(CTRL_BUILD)/ctrl_cosim_run.sp $(CTRL_BUILD)/.spiceinit
	cd $(CTRL_BUILD) && $(NGSPICE) -b ctrl_cosim_run.sp > ctrl_cosim_run.log 2>&1
	cat $(CTRL_BUILD)/ctrl_cosim_run.log
	! grep -E 'Unable to open|mismatched|^Error|failed' $(CTRL_BUILD)/ctrl_cosim_run.log
	grep -Eq '^code_changes = ' $(CTRL_BUILD)/ctrl_cosim_run.log
