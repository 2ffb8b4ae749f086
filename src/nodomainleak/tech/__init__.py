"""SKY130 technology: layers, rules, row template, laygo2 templates and grids."""
