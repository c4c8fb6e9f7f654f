"""Measurements on ngspice records of the paveclass benches."""
