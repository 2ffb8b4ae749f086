"""Characterisation: ngspice benches and the kit's Liberty figures."""
