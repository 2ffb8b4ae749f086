"""nodomainleak: power-domain crossing cells for sky130_fd_sc_hd rows."""
