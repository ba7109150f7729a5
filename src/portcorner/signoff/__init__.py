"""Sign-off stages: OpenSTA reads our Liberty, Yosys maps a design onto it, OpenSTA times
the mapped netlist, and ngspice runs the same path at transistor level to check the timing."""
