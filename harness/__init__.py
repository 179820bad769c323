"""Simulation, measurement and fitting code shared by the benches."""
