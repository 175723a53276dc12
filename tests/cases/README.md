The synthetic signals and tables here (step_tau2us, uneven_sine, flat_noise,
flicker_noise, gates_known, plain_columns, garbled, short_row, header_only)
are written by make_cases.tcl (tclsh tests/cases/make_cases.tcl). The others
are written by hand: model_params.txt (a nominal parameter file of the
model), kill_ngspice.sh (a stand-in simulator that stops), named_values.log
(printed figures), and the flow_* excerpts in the format of the OpenROAD
flow's reports and logs. Each has a known answer or is a deliberately bad
input.
