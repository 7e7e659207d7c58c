"""Sizing, layout and proof of the integrator opamps."""
