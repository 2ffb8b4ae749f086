"""Schematic, Verilog and committed-view writers."""
