# ----------------------------------------------------------------------------
# Makefile  build, tests and sign-off of esstilt
# ----------------------------------------------------------------------------
TCLSH ?= tclsh
FLOW  := $(TCLSH) scripts/flow.tcl

.PHONY: all rtl layout test system slice crossings flow signoff clean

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

flow:
	$(FLOW) flow

signoff: rtl layout
	$(FLOW) signoff

clean:
	$(FLOW) clean
