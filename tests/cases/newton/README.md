A small sign-off output folder for tests/test_newton_sum.py, written by hand in the layout that
`signoff run` leaves. The decks hold 7 MOS at the top (spec/pulse), 2 in the loop deck and the
Verilog-A model with 2 MOS in spec/model; command.log is a bench's own output and no ngspice log.
