The records here are written by make_cases.tcl (tclsh tests/cases/make_cases.tcl).
Each is a synthetic signal with a known answer, or a deliberately bad input.
