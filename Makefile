# ----------------------------------------------------------------------------
# Makefile  build, tests and sign-off of esstilt
# ----------------------------------------------------------------------------
TCLSH ?= tclsh
FLOW  := $(TCLSH) scripts/flow.tcl

.PHONY: all rtl test system slice nodeset layout signoff clean

all: rtl

rtl:
	$(FLOW) rtl

test: rtl
	$(FLOW) test

system: rtl
	$(FLOW) system

slice: rtl
	$(FLOW) slice

nodeset:
	$(FLOW) nodeset

layout:
	$(FLOW) layout

signoff: rtl
	$(FLOW) signoff

clean:
	$(FLOW) clean
