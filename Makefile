# ----------------------------------------------------------------------------
# Makefile  build, tests and sign-off of esstilt
# ----------------------------------------------------------------------------
TCLSH      ?= tclsh
FLOW       := $(TCLSH) scripts/flow.tcl
PLOTS_RUN  ?= build/signoff/esstilt
PLOTS_NAME ?= run in $(PLOTS_RUN)

.PHONY: all rtl layout test system slice crossings plots flow signoff clean

all: rtl layout

rtl:
	$(FLOW) rtl

layout:
	$(FLOW) layout

test: rtl layout
	$(FLOW) test

system: rtl layout
	$(FLOW) system

slice: rtl layout
	$(FLOW) slice

crossings: rtl layout
	$(FLOW) crossings

plots: rtl
	$(FLOW) plots '$(PLOTS_RUN)' '$(PLOTS_NAME)'

flow:
	$(FLOW) flow

signoff: rtl layout
	$(FLOW) signoff

clean:
	$(FLOW) clean
