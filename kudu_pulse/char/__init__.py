"""Schematic-level characterisation of the kudu_pulse cells with ngspice.

Modules: ``netlist`` (CDL -> ngspice), ``spice`` (deck writer, corners,
parallel runner), ``measure`` (waveform helpers), ``vectors`` (stimulus
files, schematic versus Verilog model) and ``sizing`` (the sizing sweeps,
``python -m kudu_pulse.char.sizing``).  Generated files go to build/char/.
"""
