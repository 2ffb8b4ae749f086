"""Cell generators, the gdstk exporter and the LEF writer."""
