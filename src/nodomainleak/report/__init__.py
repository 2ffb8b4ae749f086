"""Report writers: short markdown tables of measured figures."""
