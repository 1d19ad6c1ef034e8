"""Figures from the data files that the benches write with wrdata."""
