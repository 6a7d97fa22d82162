"""Lilbeat measurement code: ngspice result files, netlist probes and bench figures."""
